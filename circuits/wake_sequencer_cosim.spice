.subckt wake_sequencer_cosim vddd vssd clk pd bias_ok clamp ready

* input buffers
* The clock pin enters the bridge directly, as it would a flip-flop's clock pin. A kit buffer there made
* the solver resolve every one of its edges, which took three quarters of a wake's run time.
xbuf_pd pd_buf pd vddd vssd sg13g2_buf_1
xbuf_bias bias_buf bias_ok vddd vssd sg13g2_buf_1

* in_low equals in_high so that an edge never passes through an unknown state.
* Icarus takes 0 to x and x to 1 as two rising clock edges.
aread [clk pd_buf bias_buf] [clk_d pd_d bias_d] wake_read
.model wake_read adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* module ports in order: clk pd bias_ok, then clamp ready
* signoff replaces $ROOT and links the file into the run folder. ngspice lowers the case of
* sim_args and vvp opens it from the run folder, so a hand run needs a lower-case absolute path.
* delay=200p is the clock-to-output delay of sg13g2_dfrbp_1 at typical.
alogic [clk_d pd_d bias_d] [clamp_d ready_d] wake_logic
.model wake_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
+ delay=200p

* the bridge output is ideal, so it drives nothing but a buffer input
adrive [clamp_d ready_d] [clamp_drive ready_drive] wake_drive
.model wake_drive dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=50p t_fall=50p

* output buffers
xbuf_clamp clamp clamp_drive vddd vssd sg13g2_buf_1
xbuf_ready ready ready_drive vddd vssd sg13g2_buf_1

.ends wake_sequencer_cosim
