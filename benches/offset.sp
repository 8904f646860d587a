Sense amplifier input offset
* ----------------------------------------------------------------------
* offset.sp  sense-amplifier input offset by bisection
* ----------------------------------------------------------------------
* SAE, ISO and PRE_N come through kit devices sized and loaded like the
* macro's drivers, and Q and Q_N carry the output latch with 20 fF on
* DOUT. Each path starts from one ideal edge of 100 ps, like the
* sequencer's bridges.

.param t_release = 0.05n
.param t_pull    = 1.0n
.param pull_time = 0.2n
.param t_fire    = 1.25n
.param t_edge    = 100p
.param c_line    = 35f

* ----------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------

vsupply  vdd   0 {vdd}
vselect  sel   0 {vdd}
vselectn sel_n 0 0

* ----------------------------------------------------------------------
* Precharge release, like timing's PR1 NAND and its two inverters
* ----------------------------------------------------------------------
* PRE_N follows PR1; PR1 rises when the NAND's input falls.

vpre   pre_in 0 pwl(0 {vdd} {t_release} {vdd} {t_release + t_edge} 0)
xq2a   pr1 pre_in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq2b   pr1 vdd    vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq2c   pr1 pre_in q1  0   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq2d   q1  vdd    0   0   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xq3n   pr2 pr1    0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xq3p   pr2 pr1    vdd vdd sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58 ps=4.58
xq4n   pre_n pr2  0   0   sky130_fd_pr__nfet_01v8 W=4.0  L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xq4p   pre_n pr2  vdd vdd sky130_fd_pr__pfet_01v8 W=8.0  L=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58

* PRE_N wire, and the rest of its 70 um of PMOS gate: the two bitline
* precharges of this bit and all four precharges of the other seven bits
* (66 um, sources and drains at VDD like the precharged lines)
cwpre  pre_n 0 20f
xlpre  vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 W=66 L=0.18 ad=19.1 as=19.1 pd=132.6 ps=132.6

* ----------------------------------------------------------------------
* Sense enable, like sae_delay's FIRE_N merge and SAE driver, and ISO
* ----------------------------------------------------------------------

* RD_EN, from the precharge release's edge
xrdn   rd_en pre_in 0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xrdp   rd_en pre_in vdd vdd sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Replica wordline: replica_wl's row driver and its loads, fed by an
* ideal edge on its B line, so the tap rises with the replica's slow ramp
vfire  rb 0 pwl(0 0 {t_fire} 0 {t_fire + t_edge} {vdd})
xra    rn  rb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.75 L=0.18 ad=0.218 as=0.218 pd=2.08  ps=2.08
xrna   rn  vdd rs  0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xrnb   rs  rb  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xwdn   rwl rn  0   0   sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.363 as=0.363 pd=3.08  ps=3.08
xwdp   rwl rn  vdd vdd sky130_fd_pr__pfet_01v8 W=1.5  L=0.18 ad=0.435 as=0.435 pd=3.58  ps=3.58
xgl    0   rwl 0   0   sky130_fd_pr__nfet_01v8 W=1.68 L=0.85 ad=0.487 as=0.487 pd=3.94  ps=3.94
xgh    vdd rwl vdd 0   sky130_fd_pr__nfet_01v8 W=1.68 L=0.85 ad=0.487 as=0.487 pd=3.94  ps=3.94
cwrwl  rwl 0 5f

* the rest of RWL's gates: the two chains' first stages, END_N's leg and
* the SAE_N and precharge interlock inputs
xlrwn  0   rwl 0   0   sky130_fd_pr__nfet_01v8 W=7.36 L=0.15 ad=2.13  as=2.13  pd=15.3  ps=15.3
xlrwp  vdd rwl vdd vdd sky130_fd_pr__pfet_01v8 W=1.84 L=0.18 ad=0.534 as=0.534 pd=4.42  ps=4.42
xlrwl  vdd rwl vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.30 ad=0.122 as=0.122 pd=1.42  ps=1.42

* FIRE_N domino node, precharged while RD_EN is low, fired by leg 0
xpre   fire_n rd_en vdd  vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkeep  fire_n fire  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42
xfoot  foot   rd_en 0    0   sky130_fd_pr__nfet_01v8 W=4.0  L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xl0s   fire_n vdd   l0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xl0t   l0     rwl   foot 0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* the seven other legs, select off
xlxs   fire_n 0     lx   0   sky130_fd_pr__nfet_01v8 W=7.0  L=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
xlxt   lx     0     foot 0   sky130_fd_pr__nfet_01v8 W=7.0  L=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58

* FIRE, for the keeper; its other load is the SAE_N gate's input pair
xfn    fire   fire_n 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xfp    fire   fire_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26  ps=2.26
xlfn   0      fire   0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xlfp   vdd    fire   vdd vdd sky130_fd_pr__pfet_01v8 W=1.0  L=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58

* SAE driver, its wire, and the seven other latch tails (14 um)
xdn    sae    fire_n 0   0   sky130_fd_pr__nfet_01v8 W=2.0  L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xdp    sae    fire_n vdd vdd sky130_fd_pr__pfet_01v8 W=5.0  L=0.18 ad=1.45  as=1.45  pd=10.6  ps=10.6
cwsae  sae    0 12f
xltail 0      sae    0   0   sky130_fd_pr__nfet_01v8 W=14   L=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58

* ISO = NAND3(FIRE_N, WRE_N, HOLD_N), WRE_N high in a read. ISO rises
* from FIRE_N beside SAE, so the data lines feed the latch until ISO is at
* the supply less 0.45 V: 76 ps after SAE's half-supply crossing at tt,
* 96 ps at ss, -40 C, 1.62 V and 137 ps at 1.40 V (offset, schematic),
* against 81, 101 and 142 ps in the macro (slice_read, extracted slice).
xi1a   iso    fire_n vdd vdd sky130_fd_pr__pfet_01v8 W=4.0  L=0.18 ad=1.16  as=1.16  pd=8.58  ps=8.58
xi1b   iso    vdd    vdd vdd sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
xi1c   iso    hold_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.0  L=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
xi1d   iso    fire_n i1  0   sky130_fd_pr__nfet_01v8 W=3.0  L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xi1e   i1     vdd    i2  0   sky130_fd_pr__nfet_01v8 W=3.0  L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xi1f   i2     hold_n 0   0   sky130_fd_pr__nfet_01v8 W=3.0  L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* HOLD_N = NAND(ISO, PRE_N)
xh1a   hold_n iso    vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
xh1b   hold_n pre_n  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.122 as=0.122 pd=1.42  ps=1.42
xh1c   hold_n iso    h1  0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xh1d   h1     pre_n  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ISO wire, and the other seven bits' isolation pairs (14 um)
cwiso  iso    0 10f
xliso  vdd    iso    vdd vdd sky130_fd_pr__pfet_01v8 W=14   L=0.18 ad=4.06  as=4.06  pd=28.58 ps=28.58

* ----------------------------------------------------------------------
* Bitlines, data lines, sense amplifier and output latch
* ----------------------------------------------------------------------

cbl        bl  0 23f
cblb       blb 0 23f
xmux       bl blb dl dlb sel sel_n vdd 0 mux_leg

cdl        dl  0 12f
cdlb       dlb 0 12f
xprecharge dl dlb pre_n vdd precharge
xsense     dl dlb sae iso pre_n q q_n vdd 0 sense_amp

* The output latch holds DOUT from the last read, set through its nodes X
* and Y: low with dout_held = 0, high with 1. Its matched buffers load Q and
* Q_N alike whatever it holds, and the nominal offset stays within one
* bisection step of zero either way (offset, tt, 1.80 V, schematic: -0.07 mV
* with DOUT low and with DOUT high).
.param dout_held = 0
.param held      = {dout_held}
xout       q q_n vdd dout vdd 0 dout_latch
cdout      dout 0 20f
.ic v(xout.x)={held * vdd} v(xout.y)={(1 - held) * vdd}

* ----------------------------------------------------------------------
* Cell read current
* ----------------------------------------------------------------------
* The cell takes the charge of the requested split (DL - DLB, vsplit in
* volts) on c_line from one bitline after precharge release. Device
* capacitance makes the data-line split smaller than requested, so the
* result is scaled by the split measured at both range ends, taken where
* SAE passes 10% of the supply on its way up.

vsplit   split  0 0
vwindow  window 0 pwl(0 0 {t_pull} 0 {t_pull + 10p} 1 {t_pull + pull_time} 1 {t_pull + pull_time + 10p} 0)
bcellbl  bl  0 i = v(window) * max(-v(split), 0) * {c_line / pull_time}
bcellblb blb 0 i = v(window) * max(v(split), 0)  * {c_line / pull_time}

bline    line_split 0 v = v(dl) - v(dlb)
eten     ten 0 vdd 0 0.1

.save v(line_split) v(q) v(q_n) v(sae) v(ten)

* ----------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------
* Each run is judged by the sign of Q - Q_N at 10 ns. At ss, -40 C and
* 1.40 V a split within a few millivolts of the offset leaves the latch
* near its metastable point for several nanoseconds, and at 2 ns the sign
* can still be wrong by one bisection step.

.control
set num_threads=1

* Range ends
set low  = -0.1
set high = 0.1

alter vsplit = $high
tran 20p 10n
meas tran split_high find v(line_split) when v(sae)=v(ten) rise=1
set split_high = "$&split_high"
let latch_split  = v(q) - v(q_n)
let outcome_high = latch_split[length(latch_split) - 1]
set outcome_high = "$&outcome_high"
destroy all

alter vsplit = $low
tran 20p 10n
meas tran split_low find v(line_split) when v(sae)=v(ten) rise=1
set split_low  = "$&split_low"
let latch_split = v(q) - v(q_n)
let outcome_low = latch_split[length(latch_split) - 1]
set outcome_low = "$&outcome_low"
destroy all

set bracketed = 0
if $outcome_high > 0
  if $outcome_low < 0
    set bracketed = 1
  end
end

* Bisection, 0.2 mV of requested split
if $bracketed
  repeat 10
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vsplit = $middle
    tran 20p 10n
    let latch_split = v(q) - v(q_n)
    let outcome = latch_split[length(latch_split) - 1]
    if outcome > 0
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end

  let gain      = ($split_high - $split_low) / 0.2
  let offset_mv = 1000 * gain * ($low + $high) / 2
  print offset_mv
else
  echo offset outside the +-100 mV range: latch split $outcome_low V at -100 mV, $outcome_high V at +100 mV
end
.endc

.end
