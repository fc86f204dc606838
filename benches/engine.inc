* calibration engine in d_cosim, between the scitrip engine pins
* the bridges stand for the engine's own output stages; the interface buffers drive the analog
aengine_in [clk_eng rst_n comp_eng] [engine_clk engine_rst_n engine_comp] engine_in
aengine [engine_clk engine_rst_n engine_comp] [engine_trim5 engine_trim4 engine_trim3 engine_trim2 engine_trim1 engine_trim0 engine_cal engine_done] engine
aengine_out [engine_trim0 engine_trim1 engine_trim2 engine_trim3 engine_trim4 engine_trim5 engine_cal engine_done] [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_cal d_done] engine_out
.model engine_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model engine d_cosim (simulation="$ROOT/build/engine/cal_engine_cosim.so" delay=1n)
.model engine_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n)
