* ----------------------------------------------------------------------
* sequencer_skew_cosim.sp  co-simulated sequencer with late falling-edge clears
* ----------------------------------------------------------------------
* Takes the place of spice/sequencer_cosim.sp in the reset bench, with the
* same ports and bridges. The including deck defines sequencer_model, a
* d_cosim model of build/rtl_skew/sequencer_skew_cosim.so, and
* sequencer_clear_delay, the d_buffer that delays RST_N to the
* falling-edge flops.

.subckt sequencer_cosim CLK RST_N CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0
+ PRE_N WL_EN RD_EN WR_EN AQ4 AQ3 AQ2 AQ1 AQ0 DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0
+ supply=1.8

* ----------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------

AIN [CLK RST_N CE WE A4 A3 A2 A1 A0 D7 D6 D5 D4 D3 D2 D1 D0]
+   [IN16 IN15 IN14 IN13 IN12 IN11 IN10 IN9 IN8 IN7 IN6 IN5 IN4 IN3 IN2 IN1 IN0]
+   sequencer_adc

.model sequencer_adc adc_bridge
+ in_low     = {0.4*supply}
+ in_high    = {0.6*supply}
+ rise_delay = 1p
+ fall_delay = 1p

* RST_N as the falling-edge flops see it
ALATE IN15 IN17 sequencer_clear_delay

* ----------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------

ASEQ [IN17 IN16 IN15 IN14 IN13 IN12 IN11 IN10 IN9 IN8 IN7 IN6 IN5 IN4 IN3 IN2 IN1 IN0]
+    [OUT16 OUT15 OUT14 OUT13 OUT12 OUT11 OUT10 OUT9 OUT8 OUT7 OUT6 OUT5 OUT4 OUT3 OUT2 OUT1 OUT0]
+    sequencer_model

* ----------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------

AOUT [OUT16 OUT15 OUT14 OUT13 OUT12 OUT11 OUT10 OUT9 OUT8 OUT7 OUT6 OUT5 OUT4 OUT3 OUT2 OUT1 OUT0]
+    [PRE_N WL_EN RD_EN WR_EN AQ4 AQ3 AQ2 AQ1 AQ0 DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0]
+    sequencer_dac

.model sequencer_dac dac_bridge
+ out_low    = 0
+ out_high   = {supply}
+ out_undef  = {supply/2}
+ input_load = 1f
+ t_rise     = 100p
+ t_fall     = 100p

.ends sequencer_cosim
