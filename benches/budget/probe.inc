* Re-timer and 4x shifters driving the group of eight units into its coils

* carrier and enable in the vddl domain
vvss vss 0 0
vddl vddl 0 {vddl}
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
ven en 0 pwl(0 0 {en_on} 0 {en_on+0.2n} {vddl} {en_off} {vddl} {en_off+0.2n} 0)

* re-timer and shifters of a, b and clamp
xd ck en al bl cll ena_d enb_d vddl vss enable_retimer
xsa al a vddl vdd vss level_shifter_4x
xsb bl b vddl vdd vss level_shifter_4x
xsc cll clamp vddl vdd vss level_shifter_4x_high

* group of eight units into two coils in series
xg8 a b clamp vdd pu_p pd_p_b pu_n pd_n_b cl vdd vss group_driver_8
xu0 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu1 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu2 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu3 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu4 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu5 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu6 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu7 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xc1 outp mid coil
xc2 mid outn coil
