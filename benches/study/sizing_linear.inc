* Linear bridge, 10 + 20 ohm leg
.param slices=1
.param rswitch=10 rballast=20 rclamp=56
