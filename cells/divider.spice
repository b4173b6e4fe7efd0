*------------------------------------------------------------------------------
* divider.spice  11-unit feedback divider with speed-up capacitors
*------------------------------------------------------------------------------
* Identical units keep the head resistance out of the ratio (2/11). Drawn
* order T T T T B T B T T T T between two dummies.
.subckt divider TOP FB VSS

*---- top string, 9 units
* 400 kOhm units (0.69 um wide, half the mismatch of minimum width) put
* 1.25 uA through the string at 5.5 V.
xrt1   TOP  nt1  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt2   nt1  nt2  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt3   nt2  nt3  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt4   nt3  nt4  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt5   nt4  nt5  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt6   nt5  nt6  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt7   nt6  nt7  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt8   nt7  nt8  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrt9   nt8  FB   VSS  sky130_fd_pr__res_high_po  w=0.69 l=850

*---- bottom string, 2 units
xrb1   FB   nb1  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrb2   nb1  VSS  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850

*---- end dummies
xrd1   VSS  VSS  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850
xrd2   VSS  VSS  VSS  sky130_fd_pr__res_high_po  w=0.69 l=850

*---- speed-up capacitors
* The units' own poly capacitance lags FB by many decisions, so the MIM
* pair sets the high-frequency ratio to the DC one, Cbot = 4.5 Ctop less
* the comparator input.
* 1 pF and 4.45 pF, bottom plates on TOP and VSS so FB sees no metal-3
* parasitic. The top capacitor's own parasitic (kit metal-3 figures) loads
* TOP.
xctop  FB   TOP  sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2
xcbot  FB   VSS  sky130_fd_pr__cap_mim_m3_1  w=47.0 l=47.0
cptop  TOP  VSS  9.7f

.ends divider
