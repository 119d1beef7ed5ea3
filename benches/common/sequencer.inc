* Wake-up sequencer in Icarus, with its pins on VDDD; the deck sets enable_time and clock_cycles

* clock, a smooth square wave that stops after clock_cycles periods
* A pulse source cost about 40 time steps a period, since ngspice cuts its step at each of its
* breakpoints. This wave has none, so the steps follow the analog signals, and any largest step
* under half a period (15 us) still samples every edge. The bridge then sees each edge up to one
* step late. It has one threshold, so the logic never sees an unknown level between two steps.
BCLKS CLKS 0 V={0.5*vdd_digital}*(1+tanh(1000*sin(2*pi*32768*(time-0.5/32768))))*(1-u(time-clock_cycles/32768))
RCLK CLKS CLK 1k
ACLK [CLK] [CLK_D] clock_adc
.model clock_adc adc_bridge in_low={0.5*vdd_digital} in_high={0.5*vdd_digital} rise_delay=1n fall_delay=1n

VDDD VDDD 0 {vdd_digital}

* At slow_cold the step into CHARGE fell below ngspice's smallest time step (trouble at NBREF)
* with the default charge tolerance. With plain sources in place of the co-simulation it did not,
* so we tighten the tolerance wherever the sequencer runs.
.option chgtol=1e-16

* reset and enable sources, 1 kOhm and 5 ns edges
VRSTS RSTS 0 pwl(0 0 10u 0 10.005u {vdd_digital})
RRST RSTS RST_N 1k
VENS ENS 0 pwl(0 0 {enable_time} 0 {enable_time+5n} {vdd_digital})
REN ENS EN 1k

* logic
* The first node of each list is the top bit of the wrapper's vector.
ASEQIN [RST_N EN] [RST_D EN_D] sequencer_adc
ASEQ [CLK_D RST_D EN_D] [BIAS_ON_D RELEASE_D BOOST_D READY_D] sequencer_logic
ASEQOUT [BIAS_ON_D RELEASE_D BOOST_D READY_D] [BIAS_ON_L RELEASE_L BOOST_L READY_L] sequencer_dac
.model sequencer_adc adc_bridge in_low={0.35*vdd_digital} in_high={0.65*vdd_digital} rise_delay=1n fall_delay=1n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer_cosim.vvp"] delay=1n
.model sequencer_dac dac_bridge out_low=0 out_high={vdd_digital} out_undef={0.5*vdd_digital} t_rise=2n t_fall=2n

* output buffers into the macro's control pins
XBBIAS BIAS_ON BIAS_ON_L VDDD 0 sg13g2_buf_1
XBRELEASE RELEASE RELEASE_L VDDD 0 sg13g2_buf_1
XBBOOST BOOST BOOST_L VDDD 0 sg13g2_buf_1
XBREADY READY READY_L VDDD 0 sg13g2_buf_1
