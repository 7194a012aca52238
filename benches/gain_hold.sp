* -----------------------------------------------------------------------------
* gain_hold.sp   Gain hold and buffer against their budget
* -----------------------------------------------------------------------------
* One pulse pair at gain code 15, threshold and offset code 0, into 10 kOhm
* (architecture section 2.3), at 50 nA and 2 uA of input and at 50 kHz and
* 200 kHz. Time 0 starts a SHORT clock with HOLD low, and clock k starts at
* (k + 1) clocks. Prints, as name = value:
*   held_change     change of the gain gate line between the phase centres
*                   (clocks 4 to 5 and 20.5 to 21.5), % of the gain term
*   gate_settling   gate line a quarter clock after each switching edge,
*                   against its value just before the edge, % of the gain term
*   sampling_error  gate line at the cathodic centre against the input diode's
*                   DC gate voltage, as a current in % of the anodic full scale
*                   of 44 uA
* each the worst of the four runs, and every run's figures with its input
* and clock in the name (held_change_50n_200k), with gate, the input diode's
* DC gate voltage (V), per_percent, its change for 1 % of gain term (uV),
* offset, the gate line at the cathodic centre less gate (uV), and kick, the
* line's largest excursion within a quarter clock of an edge (mV). A voltage is taken to % of the gain term by
* the input diode's DC gate voltage at 1.01 times the input, which moves the
* gain term by 1 %.

.param clock = 20u
.param iin   = 2u
.param delay = 20n
.param ramp  = 6.25n

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD  0 {vdd}
Vground VSS  0 0
Ithresh ITH  0 2u
Ioffset IOFS 0 20n
Iinput  IIN  0 {iin}
Rload   E1   E2 10k

* -----------------------------------------------------------------------------
* Controls, one pair from a SHORT clock
* -----------------------------------------------------------------------------
Vshort SHORT 0 PWL(0 {vdd} {clock} {vdd} {clock + ramp} 0
+ {33 * clock} 0 {33 * clock + ramp} {vdd})
Vhold  HOLD  0 PWL(0 0 {clock} 0 {clock + ramp} {vdd}
+ {33 * clock} {vdd} {33 * clock + ramp} 0)
Vcath  CATH  0 PWL(0 0 {2 * clock} 0 {2 * clock + ramp} {vdd}
+ {9 * clock} {vdd} {9 * clock + ramp} 0)
Vanod  ANOD  0 PWL(0 0 {11 * clock} 0 {11 * clock + ramp} {vdd}
+ {33 * clock} {vdd} {33 * clock + ramp} 0)
Vret1  RET1  0 PWL(0 0 {3 * clock} 0 {3 * clock + ramp} {vdd}
+ {12 * clock + delay} {vdd} {12 * clock + delay + ramp} 0)
Vret2  RET2  0 PWL(0 {vdd} {3 * clock + delay} {vdd} {3 * clock + delay + ramp} 0
+ {12 * clock} 0 {12 * clock + ramp} {vdd})
Vsrc2  SRC2  0 PWL(0 0 {3 * clock + 2 * delay} 0 {3 * clock + 2 * delay + ramp} {vdd}
+ {8 * clock + delay} {vdd} {8 * clock + delay + ramp} 0)
Vsrc1  SRC1  0 PWL(0 0 {12 * clock + 2 * delay} 0 {12 * clock + 2 * delay + ramp} {vdd}
+ {32 * clock + delay} {vdd} {32 * clock + delay + ramp} 0)
Vdum   DUM   0 PWL(0 {vdd} {3 * clock + 3 * delay} {vdd} {3 * clock + 3 * delay + ramp} 0
+ {8 * clock} 0 {8 * clock + ramp} {vdd}
+ {12 * clock + 3 * delay} {vdd} {12 * clock + 3 * delay + ramp} 0
+ {32 * clock} 0 {32 * clock + ramp} {vdd})

* -----------------------------------------------------------------------------
* Codes, gain 15, threshold and offset 0
* -----------------------------------------------------------------------------
Vt0 T0 0 0
Vt1 T1 0 0
Vt2 T2 0 0
Vg0 G0 0 {vdd}
Vg1 G1 0 {vdd}
Vg2 G2 0 {vdd}
Vg3 G3 0 {vdd}
Vo0 O0 0 0
Vo1 O1 0 0
Vo2 O2 0 0

* -----------------------------------------------------------------------------
* Channel
* -----------------------------------------------------------------------------
Xdut VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD channel

.options method=gear reltol=1e-5

.control
set noaskquit
let held_worst = 0
let settle_worst = 0
let sampling_worst = 0
let runs = 0
let amps = 0
let raised = 0
let gate = 0
let per_percent = 0
let period = 0
let step = 0
let most = 0
let stop = 0

* Each analysis opens a plot of its own, so keep every vector that a later
* analysis reads in the const plot, which destroy leaves. A vector is made
* there before the first analysis, as let names an existing one only.
foreach input 50n 2u
  foreach hertz 50k 200k

* -----------------------------------------------------------------------------
* Gate voltage per percent of gain term
* -----------------------------------------------------------------------------
    let const.period = 1 / $hertz
    let const.amps = $input
    let const.raised = 1.01 * $input
    alterparam clock = $&const.period
    alterparam iin = $&const.raised
    reset
    op
    let const.gate = v(IIN)
    alterparam iin = $&const.amps
    reset
    op
    let const.per_percent = abs(const.gate - v(IIN))
    let const.gate = v(IIN)

* -----------------------------------------------------------------------------
* One pair
* -----------------------------------------------------------------------------
    let const.step = const.period / 400
    let const.most = const.period / 40
    let const.stop = 33 * const.period
    tran $&const.step $&const.stop 0 $&const.most

* gate line from the input diode's DC gate voltage (uV), which keeps meas,
* whose results carry seven digits, from rounding to 1 uV
    let line = (v(xdut.vg) - const.gate) * 1e6
    let per_percent = const.per_percent * 1e6
    let period = const.period
    let from = 5 * period
    let to = 6 * period
    meas tran line_ca avg line from=$&from to=$&to
    let from = 21.5 * period
    let to = 22.5 * period
    meas tran line_an avg line from=$&from to=$&to
    let held = abs(line_an - line_ca) / per_percent
    let sampling = abs(line_ca) / per_percent * 15 * $input / 44e-6

    let settle = 0
    let kick = 0
    foreach edge 2 3 8 9 11 12 32
      let before = ($edge - 0.02) * period
      let at = $edge * period
      let after = ($edge + 0.25) * period
      meas tran line_before find line at=$&before
      meas tran line_after find line at=$&after
      meas tran line_low min line from=$&at to=$&after
      meas tran line_high max line from=$&at to=$&after
      let moved = abs(line_after - line_before) / per_percent
      if moved > settle
        let settle = moved
      end
      let swing = abs(line_low - line_before)
      if abs(line_high - line_before) > swing
        let swing = abs(line_high - line_before)
      end
      if swing > kick
        let kick = swing
      end
    end
    let kick = kick / 1e3

    echo "gate_{$input}_{$hertz} = $&const.gate"
    echo "per_percent_{$input}_{$hertz} = $&per_percent"
    echo "offset_{$input}_{$hertz} = $&line_ca"
    echo "kick_{$input}_{$hertz} = $&kick"
    echo "held_change_{$input}_{$hertz} = $&held"
    echo "gate_settling_{$input}_{$hertz} = $&settle"
    echo "sampling_error_{$input}_{$hertz} = $&sampling"

    if held > const.held_worst
      let const.held_worst = held
    end
    if settle > const.settle_worst
      let const.settle_worst = settle
    end
    if sampling > const.sampling_worst
      let const.sampling_worst = sampling
    end
    let const.runs = const.runs + 1
    destroy all
  end
end

if runs = 4
  echo "held_change = $&held_worst"
  echo "gate_settling = $&settle_worst"
  echo "sampling_error = $&sampling_worst"
end
.endc

.end
