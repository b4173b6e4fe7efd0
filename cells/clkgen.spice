*------------------------------------------------------------------------------
* clkgen.spice  pump clock, strobe and four-phase sequencer
*------------------------------------------------------------------------------
.subckt clkgen CLK EN PUMP STROBE CKA1 CKB1 GA1 GB1 PA PB GA GB VDD VSS

*---- clock input
xmp_clk_in              clk_b               CLK               VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_in              clk_b               CLK               VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_clk                 clk                 clk_b             VDD                 VDD  sky130_fd_pr__pfet_01v8     w=2.52  l=0.15  ad=0.731  as=0.731  pd=5.62  ps=5.62
xmn_clk                 clk                 clk_b             VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.1  ps=3.1

*---- clock delay line
xr_clk_delay1           clk                 clk_delay1_ramp   VSS                      sky130_fd_pr__res_high_po   w=0.69  l=305
xc_clk_delay1           clk_delay1_ramp     VSS                                        sky130_fd_pr__cap_mim_m3_1  w=3     l=3
xmp_clk_delay1_sense    clk_delay1_sense    clk_delay1_ramp   VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay1_sense    clk_delay1_sense    clk_delay1_ramp   VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay1_b        clk_delay1_b        clk_delay1_sense  VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_clk_delay1_b        clk_delay1_b        clk_delay1_sense  VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay1          clk_delay1          clk_delay1_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay1          clk_delay1          clk_delay1_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_clk_delay2           clk_delay1          clk_delay2_ramp   VSS                      sky130_fd_pr__res_high_po   w=0.69  l=305
xc_clk_delay2           clk_delay2_ramp     VSS                                        sky130_fd_pr__cap_mim_m3_1  w=3     l=3
xmp_clk_delay2_sense    clk_delay2_sense    clk_delay2_ramp   VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay2_sense    clk_delay2_sense    clk_delay2_ramp   VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay2_b        clk_delay2_b        clk_delay2_sense  VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_clk_delay2_b        clk_delay2_b        clk_delay2_sense  VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay2          clk_delay2          clk_delay2_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay2          clk_delay2          clk_delay2_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_clk_delay3           clk_delay2          clk_delay3_ramp   VSS                      sky130_fd_pr__res_high_po   w=0.69  l=195
xc_clk_delay3           clk_delay3_ramp     VSS                                        sky130_fd_pr__cap_mim_m3_1  w=2.5   l=2.5
xmp_clk_delay3_sense    clk_delay3_sense    clk_delay3_ramp   VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay3_sense    clk_delay3_sense    clk_delay3_ramp   VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay3_b        clk_delay3_b        clk_delay3_sense  VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_clk_delay3_b        clk_delay3_b        clk_delay3_sense  VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay3          clk_delay3          clk_delay3_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay3          clk_delay3          clk_delay3_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_clk_delay4           clk_delay3          clk_delay4_ramp   VSS                      sky130_fd_pr__res_high_po   w=0.69  l=195
xc_clk_delay4           clk_delay4_ramp     VSS                                        sky130_fd_pr__cap_mim_m3_1  w=2.5   l=2.5
xmp_clk_delay4_sense    clk_delay4_sense    clk_delay4_ramp   VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay4_sense    clk_delay4_sense    clk_delay4_ramp   VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay4_b        clk_delay4_b        clk_delay4_sense  VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_clk_delay4_b        clk_delay4_b        clk_delay4_sense  VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_clk_delay4          clk_delay4          clk_delay4_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_clk_delay4          clk_delay4          clk_delay4_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

*---- strobe
xmp_strobe_1            strobe_pstack       clk               VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_strobe_2            strobe_pstack       clk_delay4        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_strobe_3            strobe_x            clk_b             strobe_pstack       VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_strobe_4            strobe_x            clk_delay4_b      strobe_pstack       VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_strobe_1            strobe_x            clk               strobe_nstack1      VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_strobe_2            strobe_nstack1      clk_delay4        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_strobe_3            strobe_x            clk_b             strobe_nstack2      VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_strobe_4            strobe_nstack2      clk_delay4_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_strobe_b            strobe_b            strobe_x          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_strobe_b            strobe_b            strobe_x          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_strobe              STROBE              strobe_b          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
xmn_strobe              STROBE              strobe_b          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
cw_strobe               STROBE              VSS                                        10f

*---- capture clock
xmp_capture_1           capture_pstack      clk               VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_capture_2           capture_pstack      clk_delay2_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_capture_3           capture_x           clk_b             capture_pstack      VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_capture_4           capture_x           clk_delay2        capture_pstack      VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_capture_1           capture_x           clk               capture_nstack1     VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_capture_2           capture_nstack1     clk_delay2_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_capture_3           capture_x           clk_b             capture_nstack2     VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_capture_4           capture_nstack2     clk_delay2        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_capture_b           capture_b           capture_x         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_capture_b           capture_b           capture_x         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_capture             capture             capture_b         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_capture             capture             capture_b         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---- enable synchroniser
xmp_en_in               en_b                EN                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_en_in               en_b                EN                VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_enable_in           en_b                clk_b             enable_master       VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_in           en_b                clk               enable_master       VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_master       enable_master_b     enable_master     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_enable_master       enable_master_b     enable_master     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_master_keep  enable_master_keep  enable_master_b   VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_enable_master_keep  enable_master_keep  enable_master_b   VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_enable_master_loop  enable_master_keep  clk               enable_master       VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_master_loop  enable_master_keep  clk_b             enable_master       VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_enable_pass         enable_master_b     clk               enable_slave        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_pass         enable_master_b     clk_b             enable_slave        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_slave        ens_b               enable_slave      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_enable_slave        ens_b               enable_slave      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_slave_keep   ens                 ens_b             VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_enable_slave_keep   ens                 ens_b             VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_enable_slave_loop   ens                 clk_b             enable_slave        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_enable_slave_loop   ens                 clk               enable_slave        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---- toggle
xmp_toggle_b_1          toggle_b            PUMP              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_toggle_b_2          toggle_b            ens               VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_toggle_b_1          toggle_b            PUMP              toggle_b_stack      VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_toggle_b_2          toggle_b_stack      ens               VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_toggle              toggle              toggle_b          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_toggle              toggle              toggle_b          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_next_1              next_pstack         phase             VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_next_2              next_pstack         toggle            VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_next_3              next                phase_b           next_pstack         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_next_4              next                toggle_b          next_pstack         VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_next_1              next                phase             next_nstack1        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_next_2              next_nstack1        toggle            VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_next_3              next                phase_b           next_nstack2        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_next_4              next_nstack2        toggle_b          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---- phase flop
xmn_phase_in            next                capture_b         phase_master        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_in            next                capture           phase_master        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_master        phase_master_b      phase_master      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_phase_master        phase_master_b      phase_master      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_master_keep   phase_master_keep   phase_master_b    VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_phase_master_keep   phase_master_keep   phase_master_b    VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_phase_master_loop   phase_master_keep   capture           phase_master        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_master_loop   phase_master_keep   capture_b         phase_master        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_phase_pass          phase_master_b      capture           phase_slave         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_pass          phase_master_b      capture_b         phase_slave         VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_slave         phase               phase_slave       VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_phase_slave         phase               phase_slave       VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_slave_keep    phase_b             phase             VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_phase_slave_keep    phase_b             phase             VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_phase_slave_loop    phase_b             capture_b         phase_slave         VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_phase_slave_loop    phase_b             capture           phase_slave         VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42

*---- phase taps
xmp_q0_b                q0_b                phase             VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_q0_b                q0_b                phase             VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q0                  q0                  q0_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q0                  q0                  q0_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_q1_half              q0                  q1_half_ramp      VSS                      sky130_fd_pr__res_high_po   w=0.69  l=35
xc_q1_half              q1_half_ramp        VSS                                        sky130_fd_pr__cap_mim_m3_1  w=4     l=4
xmp_q1_half_sense       q1_half_sense       q1_half_ramp      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q1_half_sense       q1_half_sense       q1_half_ramp      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q1_half_b           q1_half_b           q1_half_sense     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_q1_half_b           q1_half_b           q1_half_sense     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q1_half             q1_half             q1_half_b         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q1_half             q1_half             q1_half_b         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_q1                   q1_half             q1_ramp           VSS                      sky130_fd_pr__res_high_po   w=0.69  l=35
xc_q1                   q1_ramp             VSS                                        sky130_fd_pr__cap_mim_m3_1  w=4     l=4
xmp_q1_sense            q1_sense            q1_ramp           VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q1_sense            q1_sense            q1_ramp           VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q1_b                q1_b                q1_sense          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_q1_b                q1_b                q1_sense          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q1                  q1                  q1_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q1                  q1                  q1_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_q2_half              q1                  q2_half_ramp      VSS                      sky130_fd_pr__res_high_po   w=0.69  l=35
xc_q2_half              q2_half_ramp        VSS                                        sky130_fd_pr__cap_mim_m3_1  w=4     l=4
xmp_q2_half_sense       q2_half_sense       q2_half_ramp      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q2_half_sense       q2_half_sense       q2_half_ramp      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q2_half_b           q2_half_b           q2_half_sense     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_q2_half_b           q2_half_b           q2_half_sense     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q2_half             q2_half             q2_half_b         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q2_half             q2_half             q2_half_b         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_q2                   q2_half             q2_ramp           VSS                      sky130_fd_pr__res_high_po   w=0.69  l=35
xc_q2                   q2_ramp             VSS                                        sky130_fd_pr__cap_mim_m3_1  w=4     l=4
xmp_q2_sense            q2_sense            q2_ramp           VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q2_sense            q2_sense            q2_ramp           VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q2_b                q2_b                q2_sense          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_q2_b                q2_b                q2_sense          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q2                  q2                  q2_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q2                  q2                  q2_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_q3_half              q2                  q3_half_ramp      VSS                      sky130_fd_pr__res_high_po   w=0.69  l=35
xc_q3_half              q3_half_ramp        VSS                                        sky130_fd_pr__cap_mim_m3_1  w=4     l=4
xmp_q3_half_sense       q3_half_sense       q3_half_ramp      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q3_half_sense       q3_half_sense       q3_half_ramp      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q3_half_b           q3_half_b           q3_half_sense     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_q3_half_b           q3_half_b           q3_half_sense     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q3_half             q3_half             q3_half_b         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q3_half             q3_half             q3_half_b         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xr_q3                   q3_half             q3_ramp           VSS                      sky130_fd_pr__res_high_po   w=0.69  l=35
xc_q3                   q3_ramp             VSS                                        sky130_fd_pr__cap_mim_m3_1  w=4     l=4
xmp_q3_sense            q3_sense            q3_ramp           VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q3_sense            q3_sense            q3_ramp           VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q3_b                q3_b                q3_sense          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_q3_b                q3_b                q3_sense          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_q3                  q3                  q3_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_q3                  q3                  q3_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26

*---- booster phases
xmp_ga_sel_1            ga_sel              q3                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_ga_sel_2            ga_sel              q0                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ga_sel_1            ga_sel              q3                ga_sel_stack        VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ga_sel_2            ga_sel_stack        q0                VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_ga_out              GA                  ga_sel            VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xmn_ga_out              GA                  ga_sel            VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
cw_ga                   GA                  VSS                                        10f
xmp_pa_sel_1            pa_sel              q2                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_pa_sel_2            pa_sel              q1                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_pa_sel_1            pa_sel              q2                pa_sel_stack        VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_pa_sel_2            pa_sel_stack        q1                VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_pa_out              PA                  pa_sel            VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xmn_pa_out              PA                  pa_sel            VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
cw_pa                   PA                  VSS                                        10f
xmp_pb_sel_1            pb_sel              q2_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_pb_sel_2            pb_sel              q1_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_pb_sel_1            pb_sel              q2_b              pb_sel_stack        VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_pb_sel_2            pb_sel_stack        q1_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_pb_out              PB                  pb_sel            VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xmn_pb_out              PB                  pb_sel            VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
cw_pb                   PB                  VSS                                        10f
xmp_gb_sel_1            gb_sel              q3_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_gb_sel_2            gb_sel              q0_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_gb_sel_1            gb_sel              q3_b              gb_sel_stack        VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_gb_sel_2            gb_sel_stack        q0_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_gb_out              GB                  gb_sel            VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xmn_gb_out              GB                  gb_sel            VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
cw_gb                   GB                  VSS                                        10f

*---- stage-1 gate phases
xmp_ga1_pdrive_1        ga1_pdrive          ga1_nlow          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ga1_pdrive_2        ga1_pdrive          q3                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ga1_pdrive_3        ga1_pdrive          q0                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_ga1_pdrive_1        ga1_pdrive          ga1_nlow          ga1_pdrive_stack1   VSS  sky130_fd_pr__nfet_01v8     w=0.63  l=0.15  ad=0.183  as=0.183  pd=1.84  ps=1.84
xmn_ga1_pdrive_2        ga1_pdrive_stack1   q3                ga1_pdrive_stack2   VSS  sky130_fd_pr__nfet_01v8     w=0.63  l=0.15  ad=0.183  as=0.183  pd=1.84  ps=1.84
xmn_ga1_pdrive_3        ga1_pdrive_stack2   q0                VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.63  l=0.15  ad=0.183  as=0.183  pd=1.84  ps=1.84
xmp_ga1_pdrive          ga1_pdrive_b        ga1_pdrive        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ga1_pdrive          ga1_pdrive_b        ga1_pdrive        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ga1_pgate           ga1_pgate           ga1_pdrive_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xmn_ga1_pgate           ga1_pgate           ga1_pdrive_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xmp_ga1_ndrive_1        ga1_ndrive_pstack   q3                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_ga1_ndrive_2        ga1_ndrive_pstack   q0                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_ga1_ndrive_3        ga1_ndrive          ga1_plow          ga1_ndrive_pstack   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ga1_ndrive_1        ga1_ndrive          q3                ga1_ndrive_nstack   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_ga1_ndrive_2        ga1_ndrive_nstack   q0                VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_ga1_ndrive_3        ga1_ndrive          ga1_plow          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ga1_ndrive          ga1_ndrive_b        ga1_ndrive        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ga1_ndrive          ga1_ndrive_b        ga1_ndrive        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ga1_ngate           ga1_ngate           ga1_ndrive_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_ga1_ngate           ga1_ngate           ga1_ndrive_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_ga1_nlow            ga1_nlow            ga1_ngate         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ga1_nlow            ga1_nlow            ga1_ngate         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ga1_plow            ga1_plow            ga1_pgate         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ga1_plow            ga1_plow            ga1_pgate         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ga1_out             GA1                 ga1_pgate         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=18    l=0.15  ad=5.22  as=5.22  pd=36.58  ps=36.58
xmn_ga1_out             GA1                 ga1_ngate         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
cw_ga1                  GA1                 VSS                                        15f
xmp_gb1_pdrive_1        gb1_pdrive          gb1_nlow          VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_gb1_pdrive_2        gb1_pdrive          q3_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_gb1_pdrive_3        gb1_pdrive          q0_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_gb1_pdrive_1        gb1_pdrive          gb1_nlow          gb1_pdrive_stack1   VSS  sky130_fd_pr__nfet_01v8     w=0.63  l=0.15  ad=0.183  as=0.183  pd=1.84  ps=1.84
xmn_gb1_pdrive_2        gb1_pdrive_stack1   q3_b              gb1_pdrive_stack2   VSS  sky130_fd_pr__nfet_01v8     w=0.63  l=0.15  ad=0.183  as=0.183  pd=1.84  ps=1.84
xmn_gb1_pdrive_3        gb1_pdrive_stack2   q0_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.63  l=0.15  ad=0.183  as=0.183  pd=1.84  ps=1.84
xmp_gb1_pdrive          gb1_pdrive_b        gb1_pdrive        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_gb1_pdrive          gb1_pdrive_b        gb1_pdrive        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_gb1_pgate           gb1_pgate           gb1_pdrive_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3     l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58
xmn_gb1_pgate           gb1_pgate           gb1_pdrive_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58
xmp_gb1_ndrive_1        gb1_ndrive_pstack   q3_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_gb1_ndrive_2        gb1_ndrive_pstack   q0_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_gb1_ndrive_3        gb1_ndrive          gb1_plow          gb1_ndrive_pstack   VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_gb1_ndrive_1        gb1_ndrive          q3_b              gb1_ndrive_nstack   VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_gb1_ndrive_2        gb1_ndrive_nstack   q0_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmn_gb1_ndrive_3        gb1_ndrive          gb1_plow          VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_gb1_ndrive          gb1_ndrive_b        gb1_ndrive        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_gb1_ndrive          gb1_ndrive_b        gb1_ndrive        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_gb1_ngate           gb1_ngate           gb1_ndrive_b      VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
xmn_gb1_ngate           gb1_ngate           gb1_ndrive_b      VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp_gb1_nlow            gb1_nlow            gb1_ngate         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_gb1_nlow            gb1_nlow            gb1_ngate         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_gb1_plow            gb1_plow            gb1_pgate         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_gb1_plow            gb1_plow            gb1_pgate         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_gb1_out             GB1                 gb1_pgate         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=18    l=0.15  ad=5.22  as=5.22  pd=36.58  ps=36.58
xmn_gb1_out             GB1                 gb1_ngate         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58
cw_gb1                  GB1                 VSS                                        15f

*---- stage-1 plate drivers
xmp_cka1_pdrive_1       cka1_pdrive         cka1_nlow         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.05  l=0.15  ad=0.304  as=0.304  pd=2.68  ps=2.68
xmp_cka1_pdrive_2       cka1_pdrive         q2                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.05  l=0.15  ad=0.304  as=0.304  pd=2.68  ps=2.68
xmp_cka1_pdrive_3       cka1_pdrive         q1                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.05  l=0.15  ad=0.304  as=0.304  pd=2.68  ps=2.68
xmn_cka1_pdrive_1       cka1_pdrive         cka1_nlow         cka1_pdrive_stack1  VSS  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38
xmn_cka1_pdrive_2       cka1_pdrive_stack1  q2                cka1_pdrive_stack2  VSS  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38
xmn_cka1_pdrive_3       cka1_pdrive_stack2  q1                VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38
xmp_cka1_pdrive         cka1_pdrive_b       cka1_pdrive       VDD                 VDD  sky130_fd_pr__pfet_01v8     w=7     l=0.15  ad=2.03  as=2.03  pd=14.58  ps=14.58
xmn_cka1_pdrive         cka1_pdrive_b       cka1_pdrive       VSS                 VSS  sky130_fd_pr__nfet_01v8     w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58  ps=7.58
xmp_cka1_pgate          cka1_pgate          cka1_pdrive_b     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=34    l=0.15  ad=9.86  as=9.86  pd=68.58  ps=68.58
xmn_cka1_pgate          cka1_pgate          cka1_pdrive_b     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=17    l=0.15  ad=4.93  as=4.93  pd=34.58  ps=34.58
xmp_cka1_ndrive_1       cka1_ndrive_pstack  q2                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
xmp_cka1_ndrive_2       cka1_ndrive_pstack  q1                VDD                 VDD  sky130_fd_pr__pfet_01v8     w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
xmp_cka1_ndrive_3       cka1_ndrive         cka1_plow         cka1_ndrive_pstack  VDD  sky130_fd_pr__pfet_01v8     w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
xmn_cka1_ndrive_1       cka1_ndrive         q2                cka1_ndrive_nstack  VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
xmn_cka1_ndrive_2       cka1_ndrive_nstack  q1                VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
xmn_cka1_ndrive_3       cka1_ndrive         cka1_plow         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
xmp_cka1_ndrive         cka1_ndrive_b       cka1_ndrive       VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58  ps=7.58
xmn_cka1_ndrive         cka1_ndrive_b       cka1_ndrive       VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.75  l=0.15  ad=0.507  as=0.507  pd=4.08  ps=4.08
xmp_cka1_ngate          cka1_ngate          cka1_ndrive_b     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=17    l=0.15  ad=4.93  as=4.93  pd=34.58  ps=34.58
xmn_cka1_ngate          cka1_ngate          cka1_ndrive_b     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=8.4   l=0.15  ad=2.436  as=2.436  pd=17.38  ps=17.38
xmp_cka1_nlow           cka1_nlow           cka1_ngate        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_cka1_nlow           cka1_nlow           cka1_ngate        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_cka1_plow           cka1_plow           cka1_pgate        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_cka1_plow           cka1_plow           cka1_pgate        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_cka1_out            CKA1                cka1_pgate        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=320   l=0.15  ad=92.8  as=92.8  pd=640.58  ps=640.58
xmn_cka1_out            CKA1                cka1_ngate        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=140   l=0.15  ad=40.6  as=40.6  pd=280.58  ps=280.58
cw_cka1                 CKA1                VSS                                        20f
xmp_ckb1_pdrive_1       ckb1_pdrive         ckb1_nlow         VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.05  l=0.15  ad=0.304  as=0.304  pd=2.68  ps=2.68
xmp_ckb1_pdrive_2       ckb1_pdrive         q2_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.05  l=0.15  ad=0.304  as=0.304  pd=2.68  ps=2.68
xmp_ckb1_pdrive_3       ckb1_pdrive         q1_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=1.05  l=0.15  ad=0.304  as=0.304  pd=2.68  ps=2.68
xmn_ckb1_pdrive_1       ckb1_pdrive         ckb1_nlow         ckb1_pdrive_stack1  VSS  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38
xmn_ckb1_pdrive_2       ckb1_pdrive_stack1  q2_b              ckb1_pdrive_stack2  VSS  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38
xmn_ckb1_pdrive_3       ckb1_pdrive_stack2  q1_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.4   l=0.15  ad=0.406  as=0.406  pd=3.38  ps=3.38
xmp_ckb1_pdrive         ckb1_pdrive_b       ckb1_pdrive       VDD                 VDD  sky130_fd_pr__pfet_01v8     w=7     l=0.15  ad=2.03  as=2.03  pd=14.58  ps=14.58
xmn_ckb1_pdrive         ckb1_pdrive_b       ckb1_pdrive       VSS                 VSS  sky130_fd_pr__nfet_01v8     w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58  ps=7.58
xmp_ckb1_pgate          ckb1_pgate          ckb1_pdrive_b     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=34    l=0.15  ad=9.86  as=9.86  pd=68.58  ps=68.58
xmn_ckb1_pgate          ckb1_pgate          ckb1_pdrive_b     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=17    l=0.15  ad=4.93  as=4.93  pd=34.58  ps=34.58
xmp_ckb1_ndrive_1       ckb1_ndrive_pstack  q2_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
xmp_ckb1_ndrive_2       ckb1_ndrive_pstack  q1_b              VDD                 VDD  sky130_fd_pr__pfet_01v8     w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
xmp_ckb1_ndrive_3       ckb1_ndrive         ckb1_plow         ckb1_ndrive_pstack  VDD  sky130_fd_pr__pfet_01v8     w=2.1   l=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78
xmn_ckb1_ndrive_1       ckb1_ndrive         q2_b              ckb1_ndrive_nstack  VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
xmn_ckb1_ndrive_2       ckb1_ndrive_nstack  q1_b              VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
xmn_ckb1_ndrive_3       ckb1_ndrive         ckb1_plow         VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.7   l=0.15  ad=0.203  as=0.203  pd=1.98  ps=1.98
xmp_ckb1_ndrive         ckb1_ndrive_b       ckb1_ndrive       VDD                 VDD  sky130_fd_pr__pfet_01v8     w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58  ps=7.58
xmn_ckb1_ndrive         ckb1_ndrive_b       ckb1_ndrive       VSS                 VSS  sky130_fd_pr__nfet_01v8     w=1.75  l=0.15  ad=0.507  as=0.507  pd=4.08  ps=4.08
xmp_ckb1_ngate          ckb1_ngate          ckb1_ndrive_b     VDD                 VDD  sky130_fd_pr__pfet_01v8     w=17    l=0.15  ad=4.93  as=4.93  pd=34.58  ps=34.58
xmn_ckb1_ngate          ckb1_ngate          ckb1_ndrive_b     VSS                 VSS  sky130_fd_pr__nfet_01v8     w=8.4   l=0.15  ad=2.436  as=2.436  pd=17.38  ps=17.38
xmp_ckb1_nlow           ckb1_nlow           ckb1_ngate        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ckb1_nlow           ckb1_nlow           ckb1_ngate        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ckb1_plow           ckb1_plow           ckb1_pgate        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmn_ckb1_plow           ckb1_plow           ckb1_pgate        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xmp_ckb1_out            CKB1                ckb1_pgate        VDD                 VDD  sky130_fd_pr__pfet_01v8     w=320   l=0.15  ad=92.8  as=92.8  pd=640.58  ps=640.58
xmn_ckb1_out            CKB1                ckb1_ngate        VSS                 VSS  sky130_fd_pr__nfet_01v8     w=140   l=0.15  ad=40.6  as=40.6  pd=280.58  ps=280.58
cw_ckb1                 CKB1                VSS                                        20f

.ends clkgen
