.subckt sequencer VIN VSS CLK EN PUMP TIMEOUT BIAS_EN CLKEN READY

* bridges and logic get 1 ps delays because the xspice default of 1 ns would skew the logic against the analog edges
.model seq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p
aseq_in [CLK EN PUMP TIMEOUT] [clk_d en_d pump_d timeout_d] seq_adc
aseq [clk_d en_d pump_d timeout_d] [bias_en_d clken_d ready_d] seq_vlog
aseq_out [bias_en_d clken_d ready_d] [BIAS_EN CLKEN READY] seq_dac
.ends sequencer
