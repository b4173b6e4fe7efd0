*------------------------------------------------------------------------------
* divider.spice  11-unit feedback divider, compensated node by node
*------------------------------------------------------------------------------
* Identical units keep the head resistance out of the ratio (2/11). Drawn
* order D T T T T B T B T T T T D, tapped as nt1 to nt8 from TOP down.
.subckt divider TOP FB VSS

*---- top string, 9 units
* 311 kOhm units, 0.69 um wide for half the mismatch of minimum width, put
* 1.6 uA through the string at 5.5 V. Each unit carries 48 fF of poly to
* substrate in the kit model, half at each end.
xrt1    TOP   nt1   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt2    nt1   nt2   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt3    nt2   nt3   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt4    nt3   nt4   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt5    nt4   nt5   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt6    nt5   nt6   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt7    nt6   nt7   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt8    nt7   nt8   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrt9    nt8   FB    VSS  sky130_fd_pr__res_high_po  w=0.69  l=660

*---- bottom string, 2 units
xrb1    FB    nb1   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrb2    nb1   VSS   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660

*---- end dummies
xrd1    VSS   VSS   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660
xrd2    VSS   VSS   VSS  sky130_fd_pr__res_high_po  w=0.69  l=660

*---- FB capacitors
* Eleven equal plates, two to TOP and nine to VSS, hold the step ratio at
* 2/11 at every corner, because the plate edge bias moves them together.
* 13.9 pF in all keeps the comparator kickback near 0.05 % of FB.
xctop1  FB    TOP        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xctop2  FB    TOP        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot1  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot2  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot3  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot4  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot5  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot6  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot7  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot8  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25
xcbot9  FB    VSS        sky130_fd_pr__cap_mim_m3_1  w=25    l=25

*---- node compensation
* Every tap must satisfy sum C (v - v_neighbour) = 0 at its resistive
* voltage, otherwise the string lags FB by hundreds of nanoseconds through
* the unit capacitance. Tap nt8 to nt1 each get a capacitor to TOP of about
* 48 fF x a/(1 - a), a being its fraction of TOP, and then trimmed so that
* the sum also holds with the extracted wiring.
* nb1 needs only 4.8 fF to TOP, under the smallest MIM, so it takes the
* smallest plate from nt6 instead, and xcg6 carries the extra load.
* The trim balances FB against its own poly and 25 fF of comparator gate
* and wire.
xctrim  FB    TOP        sky130_fd_pr__cap_mim_m3_1  w=2.96  l=2.96
xcnb1   nb1   nt6        sky130_fd_pr__cap_mim_m3_1  w=2.00  l=2.00
xcg8    nt8   TOP        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcg7    nt7   TOP        sky130_fd_pr__cap_mim_m3_1  w=3.49  l=3.49
xcg6    nt6   TOP        sky130_fd_pr__cap_mim_m3_1  w=4.70  l=4.70
xcg5    nt5   TOP        sky130_fd_pr__cap_mim_m3_1  w=5.24  l=5.24
xcg4    nt4   TOP        sky130_fd_pr__cap_mim_m3_1  w=6.39  l=6.39
xcg3    nt3   TOP        sky130_fd_pr__cap_mim_m3_1  w=7.88  l=7.88
xcg2    nt2   TOP        sky130_fd_pr__cap_mim_m3_1  w=10.49 l=10.49
xcg1    nt1   TOP        sky130_fd_pr__cap_mim_m3_1  w=16.33 l=16.33

.ends divider
