* charge per transition of the terminals of np_clkgen's devices, tt, 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 1.2

* ramps of 100 ps, an early and a late pair
vup up 0 pwl(0 0 100p 0 200p 1.2)
vdown down 0 pwl(0 1.2 100p 1.2 200p 0)
vuplate uplate 0 pwl(0 0 250p 0 350p 1.2)
vdownlate downlate 0 pwl(0 1.2 250p 1.2 350p 0)

* the gate of an nmos rises while its drain falls
vgate_n_1u up g_gate_n_1u 0
xgate_n_1u down g_gate_n_1u 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vgate_n_4u up g_gate_n_4u 0
xgate_n_4u down g_gate_n_4u 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* the gate of a pmos rises while its drain falls
vgate_p_1u up g_gate_p_1u 0
xgate_p_1u down g_gate_p_1u vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
vgate_p_4u up g_gate_p_4u 0
xgate_p_4u down g_gate_p_4u vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* the drain of an nmos rises and its gate falls
* the drain moves only while the device is off and the gate only at zero drain-source voltage, so no conduction current enters the integral
vdrain_n_1u uplate d_drain_n_1u 0
xdrain_n_1u d_drain_n_1u down 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vdrain_n_4u uplate d_drain_n_4u 0
xdrain_n_4u d_drain_n_4u down 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

* the drain of a pmos rises and its gate falls, in the same order for the same reason
vdrain_p_1u up d_drain_p_1u 0
xdrain_p_1u d_drain_p_1u downlate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
vdrain_p_4u up d_drain_p_4u 0
xdrain_p_4u d_drain_p_4u downlate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* the fingered clock and phase inverters, whose drains share diffusion
vdrain_n_3u_ng3 uplate d_drain_n_3u_ng3 0
xdrain_n_3u_ng3 d_drain_n_3u_ng3 down 0 0 sg13_lv_nmos w=3u l=0.13u ng=3
vdrain_p_6u_ng3 up d_drain_p_6u_ng3 0
xdrain_p_6u_ng3 d_drain_p_6u_ng3 downlate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
vdrain_n_2u_ng2 uplate d_drain_n_2u_ng2 0
xdrain_n_2u_ng2 d_drain_n_2u_ng2 down 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
vdrain_p_4u_ng2 up d_drain_p_4u_ng2 0
xdrain_p_4u_ng2 d_drain_p_4u_ng2 downlate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
vdrain_n_6u_ng6 uplate d_drain_n_6u_ng6 0
xdrain_n_6u_ng6 d_drain_n_6u_ng6 down 0 0 sg13_lv_nmos w=6u l=0.13u ng=6
vdrain_p_12u_ng6 up d_drain_p_12u_ng6 0
xdrain_p_12u_ng6 d_drain_p_12u_ng6 downlate vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* the gate of an nmos switch rises, drain and source at 0 V
vswitch_1u up g_switch_1u 0
xswitch_1u 0 g_switch_1u 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vswitch_4u up g_switch_4u 0
xswitch_4u 0 g_switch_4u 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.control
tran 0.1p 450p
meas tran q_gate_n_1u integ i(vgate_n_1u) from=0 to=450p
meas tran q_gate_n_4u integ i(vgate_n_4u) from=0 to=450p
meas tran q_gate_p_1u integ i(vgate_p_1u) from=0 to=450p
meas tran q_gate_p_4u integ i(vgate_p_4u) from=0 to=450p
meas tran q_drain_n_1u integ i(vdrain_n_1u) from=0 to=450p
meas tran q_drain_n_4u integ i(vdrain_n_4u) from=0 to=450p
meas tran q_drain_p_1u integ i(vdrain_p_1u) from=0 to=450p
meas tran q_drain_p_4u integ i(vdrain_p_4u) from=0 to=450p
meas tran q_drain_n_3u_ng3 integ i(vdrain_n_3u_ng3) from=0 to=450p
meas tran q_drain_p_6u_ng3 integ i(vdrain_p_6u_ng3) from=0 to=450p
meas tran q_drain_n_2u_ng2 integ i(vdrain_n_2u_ng2) from=0 to=450p
meas tran q_drain_p_4u_ng2 integ i(vdrain_p_4u_ng2) from=0 to=450p
meas tran q_drain_n_6u_ng6 integ i(vdrain_n_6u_ng6) from=0 to=450p
meas tran q_drain_p_12u_ng6 integ i(vdrain_p_12u_ng6) from=0 to=450p
meas tran q_switch_1u integ i(vswitch_1u) from=0 to=450p
meas tran q_switch_4u integ i(vswitch_4u) from=0 to=450p
.endc

.end
