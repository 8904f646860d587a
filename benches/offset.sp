Sense amplifier input offset
* ----------------------------------------------------------------------
* offset.sp  sense-amplifier input offset by bisection
* ----------------------------------------------------------------------
* Design review R15: SAE, ISO and PRE_N come through gates of kit devices
* sized like their drivers in the macro (spice/sae_delay.sp, spice/timing.sp),
* each loaded with its wire and with the gates of the other seven bits, and
* the latch nodes Q and Q_N carry the output latch with 20 fF on DOUT. Only
* the first gate of each path takes an ideal edge, of 100 ps like the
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
* Sense enable, like sae_delay's merge, NOR and driver, and timing's ISO
* ----------------------------------------------------------------------
* The tap gate's output Y falls, the NAND4 raises Z0, the NOR lowers SAE_N,
* which drives both the SAE driver and the ISO NAND (WRE_N high in a read).

vfire  y 0 pwl(0 {vdd} {t_fire} {vdd} {t_fire + t_edge} 0)
xz0p   z0  y   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the NAND4's other three PMOS, off
xz1p   z0  vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.18 ad=0.731 as=0.731 pd=5.78 ps=5.78
xz0n0  z0  y   zs1 0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz0n1  zs1 vdd zs2 0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz0n2  zs2 vdd zs3 0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz0n3  zs3 vdd 0   0   sky130_fd_pr__nfet_01v8 W=1.0  L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAE_N = NOR(Z0, Z1) with Z1 low
xep1   se    z0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xep2   sae_n 0  se  vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen1   sae_n z0 0   0   sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2   sae_n 0  0   0   sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAE_N also drives the row-enable NAND of the timing block
xlsnn  0   sae_n 0   0   sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsnp  vdd sae_n vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAE driver, its wire, and the seven other latch tails (14 um)
xdn    sae sae_n 0   0   sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp    sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwsae  sae 0 12f
xltail 0 sae 0 0 sky130_fd_pr__nfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ISO = NAND(SAE_N, WRE_N), its wire, and the other seven bits' isolation
* pairs (14 um)
xi1a   iso sae_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1b   iso vdd   vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1c   iso sae_n i1  0   sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1d   i1  vdd   0   0   sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwiso  iso 0 10f
xliso  vdd iso vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.18 ad=4.06 as=4.06 pd=28.58 ps=28.58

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
* with DOUT low, +0.07 mV with DOUT high).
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
