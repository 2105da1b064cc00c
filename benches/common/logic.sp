* search logic in Icarus through d_cosim, for benches only
* A deck that includes it also includes benches/common/transient.sp. With a looser charge
* tolerance ngspice stopped with a too-small timestep just after a phie fall, whatever the
* maximum step.
.subckt cal_search_logic vdd vss phie rst_n dec lg_mute lg_quench lg_kick lg_sv1 lg_sv2
+ lg_t0 lg_t1 lg_t2 lg_t3 lg_t4 done

* inputs, switching at vdd / 2
abridge_in [phie rst_n dec] [d_clk d_rst_n d_dec] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The wrapper takes one input and one output vector, MSB first in each list.
adut [d_clk d_rst_n d_dec]
+ [d_mute d_quench d_kick d_sv1 d_sv2 d_t4 d_t3 d_t2 d_t1 d_t0 d_done] logic_dut
.model logic_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_search.vvp"] delay=100p

* outputs, 0 to vdd with 100 ps edges
abridge_out [d_mute d_quench d_kick d_sv1 d_sv2 d_t4 d_t3 d_t2 d_t1 d_t0 d_done]
+ [lg_mute lg_quench lg_kick lg_sv1 lg_sv2 lg_t4 lg_t3 lg_t2 lg_t1 lg_t0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends cal_search_logic
