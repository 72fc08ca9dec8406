* ---------------------------------------------------------------------------
* chopgen.inc  chopper generator logic through d_cosim
* ---------------------------------------------------------------------------
* The clock bridge carries the slow corner's clock-to-output delay of
* dfrtp_1 (0.91 ns at ss_n40C_1v60, 80 ps slew, 12 fF), at every corner, so
* the interphase is timed against the slowest logic. dac_bridge edges are
* those of a small buffer.

alogic_in  [chclk chrst_n] [lg_clk lg_rst_n] lg_adc
alogic     [lg_clk lg_rst_n] [lg_ch] lg_chopgen
alogic_out [lg_ch] [ch] lg_dac

.model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.91n fall_delay=0.91n)
.model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.15n t_fall=0.15n)
.model lg_chopgen d_cosim simulation="ivlng" sim_args=["$ROOT/build/chopgen.vvp"]
