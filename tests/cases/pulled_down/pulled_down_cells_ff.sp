sixteen sky130_fd_sc_hd cells with every pin pulled to ground through 1k, run at ff_100C_1v65
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vpwr 0 1.65
xdrv 0 0 0 vpwr vpwr a sky130_fd_sc_hd__inv_1
xl1 0 0 0 vpwr vpwr l1 sky130_fd_sc_hd__inv_2
xs0 s0_a1 s0_a2 s0_b1 s0_c1 0 0 vpwr vpwr s0_x sky130_fd_sc_hd__o211a_2
r0_a1 s0_a1 0 1k
r0_a2 s0_a2 0 1k
r0_b1 s0_b1 0 1k
r0_c1 s0_c1 0 1k
r0_x s0_x 0 1k
xs1 s1_a1 s1_a2 s1_b1 s1_b2 0 0 vpwr vpwr s1_y sky130_fd_sc_hd__a22oi_2
r1_a1 s1_a1 0 1k
r1_a2 s1_a2 0 1k
r1_b1 s1_b1 0 1k
r1_b2 s1_b2 0 1k
r1_y s1_y 0 1k
xs2 s2_a s2_b_n 0 0 vpwr vpwr s2_y sky130_fd_sc_hd__nor2b_2
r2_a s2_a 0 1k
r2_b_n s2_b_n 0 1k
r2_y s2_y 0 1k
xs3 s3_a1_n s3_a2_n s3_b1 s3_b2 0 0 vpwr vpwr s3_x sky130_fd_sc_hd__a2bb2o_1
r3_a1_n s3_a1_n 0 1k
r3_a2_n s3_a2_n 0 1k
r3_b1 s3_b1 0 1k
r3_b2 s3_b2 0 1k
r3_x s3_x 0 1k
xs4 s4_a 0 0 vpwr vpwr s4_y sky130_fd_sc_hd__clkinvlp_2
r4_a s4_a 0 1k
r4_y s4_y 0 1k
xs5 s5_a s5_b 0 0 vpwr vpwr s5_cout s5_sum sky130_fd_sc_hd__ha_4
r5_a s5_a 0 1k
r5_b s5_b 0 1k
r5_cout s5_cout 0 1k
r5_sum s5_sum 0 1k
xs6 s6_a s6_b s6_c_n 0 0 vpwr vpwr s6_y sky130_fd_sc_hd__nor3b_1
r6_a s6_a 0 1k
r6_b s6_b 0 1k
r6_c_n s6_c_n 0 1k
r6_y s6_y 0 1k
xs7 s7_a 0 0 vpwr vpwr s7_y sky130_fd_sc_hd__clkinvlp_4
r7_a s7_a 0 1k
r7_y s7_y 0 1k
xs8 s8_a 0 0 vpwr vpwr s8_x sky130_fd_sc_hd__buf_1
r8_a s8_a 0 1k
r8_x s8_x 0 1k
xs9 s9_a s9_b s9_c_n 0 0 vpwr vpwr s9_y sky130_fd_sc_hd__nor3b_4
r9_a s9_a 0 1k
r9_b s9_b 0 1k
r9_c_n s9_c_n 0 1k
r9_y s9_y 0 1k
xs10 s10_a s10_te 0 0 vpwr vpwr s10_z sky130_fd_sc_hd__einvp_4
r10_a s10_a 0 1k
r10_te s10_te 0 1k
r10_z s10_z 0 1k
xs11 s11_a1 s11_a2 s11_b1 s11_c1 0 0 vpwr vpwr s11_y sky130_fd_sc_hd__a211oi_1
r11_a1 s11_a1 0 1k
r11_a2 s11_a2 0 1k
r11_b1 s11_b1 0 1k
r11_c1 s11_c1 0 1k
r11_y s11_y 0 1k
xs12 s12_a1 s12_a2 s12_b1 s12_c1 0 0 vpwr vpwr s12_x sky130_fd_sc_hd__o211a_1
r12_a1 s12_a1 0 1k
r12_a2 s12_a2 0 1k
r12_b1 s12_b1 0 1k
r12_c1 s12_c1 0 1k
r12_x s12_x 0 1k
xs13 s13_a_n s13_b 0 0 vpwr vpwr s13_x sky130_fd_sc_hd__and2b_4
r13_a_n s13_a_n 0 1k
r13_b s13_b 0 1k
r13_x s13_x 0 1k
xs14 s14_a s14_b_n 0 0 vpwr vpwr s14_y sky130_fd_sc_hd__nor2b_4
r14_a s14_a 0 1k
r14_b_n s14_b_n 0 1k
r14_y s14_y 0 1k
xs15 s15_a1 s15_a2 s15_b1_n 0 0 vpwr vpwr s15_x sky130_fd_sc_hd__a21bo_1
r15_a1 s15_a1 0 1k
r15_a2 s15_a2 0 1k
r15_b1_n s15_b1_n 0 1k
r15_x s15_x 0 1k
.tran 1p 2p
.end
