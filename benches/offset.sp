Sense amplifier input offset
* ----------------------------------------------------------------------
* offset.sp  sense-amplifier input offset by bisection
* ----------------------------------------------------------------------

.param t_release = 0.2n
.param t_pull    = 0.3n
.param pull_time = 0.2n
.param t_sense   = 0.7n
.param t_edge    = 50p
.param c_line    = 35f

* ----------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------

vsupply  vdd   0 {vdd}
vpre     pre_n 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vdd})
vsense   sae   0 pwl(0 0 {t_sense}   0 {t_sense + t_edge}   {vdd})
viso     iso   0 pwl(0 0 {t_sense}   0 {t_sense + t_edge}   {vdd})
vselect  sel   0 {vdd}
vselectn sel_n 0 0

* ----------------------------------------------------------------------
* Bitlines, data lines and sense amplifier
* ----------------------------------------------------------------------

cbl        bl  0 23f
cblb       blb 0 23f
xmux       bl blb dl dlb sel sel_n vdd 0 mux_leg

cdl        dl  0 12f
cdlb       dlb 0 12f
xprecharge dl dlb pre_n vdd precharge
xsense     dl dlb sae iso pre_n q q_n vdd 0 sense_amp

* ----------------------------------------------------------------------
* Cell read current
* ----------------------------------------------------------------------
* The cell takes the charge of the requested split (DL - DLB, vsplit in
* volts) on c_line from one bitline after precharge release. Device
* capacitance makes the data-line split smaller than requested, so the
* result is scaled by the split measured at both range ends.

vsplit   split  0 0
vwindow  window 0 pwl(0 0 {t_pull} 0 {t_pull + 10p} 1 {t_pull + pull_time} 1 {t_pull + pull_time + 10p} 0)
bcellbl  bl  0 i = v(window) * max(-v(split), 0) * {c_line / pull_time}
bcellblb blb 0 i = v(window) * max(v(split), 0)  * {c_line / pull_time}

.save v(dl) v(dlb) v(q) v(q_n)

* ----------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------
* Each run is judged by the sign of Q - Q_N at 10 ns. At ss, -40 C and
* 1.40 V a split within a few millivolts of the offset leaves the latch
* near its metastable point for several nanoseconds, and at 2 ns the sign
* can still be wrong by one bisection step.

.control
set num_threads=1

* Range ends, data-line split at sense enable (0.7 ns)
set low  = -0.1
set high = 0.1

alter vsplit = $high
tran 5p 0.7n
let line_split = v(dl) - v(dlb)
let split_high = line_split[length(line_split) - 1]
set split_high = "$&split_high"
tran 5p 10n
let latch_split  = v(q) - v(q_n)
let outcome_high = latch_split[length(latch_split) - 1]
set outcome_high = "$&outcome_high"
destroy all

alter vsplit = $low
tran 5p 0.7n
let line_split = v(dl) - v(dlb)
let split_low  = line_split[length(line_split) - 1]
set split_low  = "$&split_low"
tran 5p 10n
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
    tran 5p 10n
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
