* replay of the hand-counted pulse case
vvddl vddl 0 pwl(0n 1.2)
vph ph 0 pwl(0n 0 100n 0 100.3n 1.2 131n 1.2 131.5n 0 162.5n 0 162.8n 1.2 193.5n 1.2 194n 0 225n 0 225.3n 1.2 256n 1.2 256.5n 0 287.5n 0 287.8n 1.2 318.5n 1.2 319n 0 350n 0 350.3n 1.2 381n 1.2 381.5n 0 412.5n 0 412.8n 1.2 443.5n 1.2 444n 0 475n 0 475.3n 1.2 506n 1.2 506.5n 0 537.5n 0 537.8n 1.2 568.5n 1.2 569n 0 600n 0 600.3n 1.2 631n 1.2 631.5n 0 662.5n 0 662.8n 1.2 693.5n 1.2 694n 0 725n 0 725.3n 1.2 756n 1.2 756.5n 0 787.5n 0 787.8n 1.2 818.5n 1.2 819n 0 850n 0 850.3n 1.2 881n 1.2 881.5n 0 912.5n 0 912.8n 1.2 943.5n 1.2 944n 0 975n 0 975.3n 1.2 1006n 1.2 1006.5n 0 1037.5n 0 1037.8n 1.2 1068.5n 1.2 1069n 0 1100n 0 1100.3n 1.2 1131n 1.2 1131.5n 0 1162.5n 0 1162.8n 1.2 1192.3n 1.2 1192.8n 0 1225n 0 1225.3n 1.2 1256n 1.2 1256.5n 0 1287.5n 0 1287.8n 1.2 1318.5n 1.2 1319n 0 1350n 0 1350.3n 1.2 1381n 1.2 1381.5n 0 1412.5n 0 1412.8n 1.2 1443.5n 1.2 1444n 0 1475n 0 1475.3n 1.2 1506n 1.2 1506.5n 0 1537.5n 0 1537.8n 1.2 1568.5n 1.2 1569n 0 1600n 0 1600.3n 1.2 1631n 1.2 1631.5n 0 1662.5n 0 1662.8n 1.2 1693.5n 1.2 1694n 0 1725n 0 1725.3n 1.2 1756n 1.2 1756.5n 0 1787.5n 0 1787.8n 1.2 1818.5n 1.2 1819n 0 1850n 0 1850.3n 1.2 1881n 1.2 1881.5n 0 1912.5n 0 1912.8n 1.2 1943.5n 1.2 1944n 0 1975n 0 1975.3n 1.2 2006n 1.2 2006.5n 0 2037.5n 0 2037.8n 1.2 2068.5n 1.2 2069n 0 2100n 0 2100.3n 1.2 2131n 1.2 2131.5n 0 2162.5n 0 2162.8n 1.2 2193.5n 1.2 2194n 0 2225n 0 2225.3n 1.2 2256n 1.2 2256.5n 0 2287.5n 0 2287.8n 1.2 2318.5n 1.2 2319n 0 2350n 0 2350.3n 1.2 2381n 1.2 2381.5n 0 2412.5n 0 2412.8n 1.2 2443.5n 1.2 2444n 0 2475n 0 2475.3n 1.2 2506n 1.2 2506.5n 0 2537.5n 0 2537.8n 1.2 2568.5n 1.2 2569n 0 2600n 0 2600.3n 1.2 2630n 1.2 2630.5n 0 2662.5n 0 2662.8n 1.2 2693.5n 1.2 2694n 0 2725n 0 2725.3n 1.2 2756n 1.2 2756.5n 0 2787.5n 0 2787.8n 1.2 2818.5n 1.2 2819n 0 2850n 0 2850.3n 1.2 2881n 1.2 2881.5n 0 2912.5n 0 2912.8n 1.2 2943.5n 1.2 2944n 0 2975n 0 2975.3n 1.2 3006n 1.2 3006.5n 0 3037.5n 0 3037.8n 1.2 3068.5n 1.2 3069n 0)
.control
set num_threads=1
tran 100p 3162.5n
set wr_vecnames
set wr_singlescale
wrdata wave.txt v(vddl) v(ph)
.endc
.end
