* -----------------------------------------------------------------------------
* review_short.sp   Settled blocking-capacitor residual against the SHORT length
* -----------------------------------------------------------------------------
* Review case 3. A behavioural channel drives the full load of architecture
* section 1 at threshold code 1 and 200 kHz. The DAC currents are ideal, the
* switches have the on resistance of the schematic's devices at tt, 37 C and
* 10 mV, and the control edges keep the order of section 3 at the 50 ns limit.
* The anodic charge is above or below the cathodic by ratio_error (a fraction,
* set by the caller). One cycle is the 32 clocks of the state table, then SHORT
* for N clocks, and every run is one cycle from the state at the end of SHORT.
* Two runs give the cycle map v_end = a * v_start + b, and a third starts from
* the settled voltage b / (1 - a). Prints, as name = value:
*   settled_N         capacitor voltage at the end of SHORT, settled (mV)
*   anodic_start_N    overshoot at the anodic start, clock 11 (% of the anodic amplitude)
*   cathodic_start_N  overshoot at the cathodic start, clock 2 (% of the cathodic amplitude)
*   removed           share of the capacitor voltage that one cycle removes, SHORT 1 clock (%)
*   settle_drift      largest change over one settled cycle (% of the settled voltage)
*   long_run_error    300 cycles from a discharged load against the map, SHORT 1 clock (%)
*   short_least       fewest SHORT clocks with both overshoots at 5 % or less
* N runs from 1 to 8 and is 64, the sequencer's SHORT length, and each
* overshoot is the worse of the two signs.

* -----------------------------------------------------------------------------
* Timing, currents and start voltage
* -----------------------------------------------------------------------------
.param clock        = 5u
.param delay        = 50n
.param edge         = 5n
.param short_clocks = 1
.param cycle        = {(32 + short_clocks) * clock}
.param sign         = 1
.param cathodic     = 8u
.param anodic       = {2u * (1 + sign * ratio_error)}
.param start        = 0

* -----------------------------------------------------------------------------
* Control inputs, crossing half the supply at the times of section 3
* -----------------------------------------------------------------------------
.subckt high_window out rises=0 falls=0
Vwindow out 0 PULSE(0 {vdd} {rises - edge/2} {edge} {edge} {falls - rises - edge} {cycle})
.ends high_window

.subckt low_window out falls=0 rises=0
Vwindow out 0 PULSE({vdd} 0 {falls - edge/2} {edge} {edge} {rises - falls - edge} {cycle})
.ends low_window

Xret1           RET1           high_window rises={2*clock}             falls={11*clock + delay}
Xret2           RET2           low_window  falls={2*clock + delay}     rises={11*clock}
Xsrc2           SRC2           high_window rises={2*clock + 2*delay}   falls={7*clock + 3*delay}
Xsrc1           SRC1           high_window rises={11*clock + 2*delay}  falls={31*clock + 3*delay}
Xdummy_cathodic dummy_cathodic low_window  falls={2*clock + 3*delay}   rises={7*clock + 2*delay}
Xdummy_anodic   dummy_anodic   low_window  falls={11*clock + 3*delay}  rises={31*clock + 2*delay}
Xshort          SHORT          high_window rises={32*clock}            falls={cycle}
Bdum            DUM            0 V = v(dummy_cathodic) * v(dummy_anodic) / {vdd}

* -----------------------------------------------------------------------------
* DAC currents, on with CATH and ANOD
* -----------------------------------------------------------------------------
Icath 0 SRC PULSE(0 {cathodic} {clock - edge/2}    {edge} {edge} {7*clock - edge}  {cycle})
Ianod 0 SRC PULSE(0 {anodic}   {10*clock - edge/2} {edge} {edge} {22*clock - edge} {cycle})

* -----------------------------------------------------------------------------
* Switches and dummy load
* -----------------------------------------------------------------------------
Sdum    SRC  RDUM DUM   0 dummy_switch
Ssrc1   SRC  E1   SRC1  0 source_switch
Ssrc2   SRC  E2   SRC2  0 source_switch
Sret1   E1   0    RET1  0 return_switch
Sret2   E2   0    RET2  0 return_switch
Sshort1 E1   0    SHORT 0 short_switch
Sshort2 E2   0    SHORT 0 short_switch
Rdum    RDUM 0    10k

.model dummy_switch  sw vt={vdd/2} ron=1.9k roff=1e12
.model source_switch sw vt={vdd/2} ron=470  roff=1e12
.model return_switch sw vt={vdd/2} ron=900  roff=1e12
.model short_switch  sw vt={vdd/2} ron=940  roff=1e12

* -----------------------------------------------------------------------------
* Load, state at the end of SHORT
* -----------------------------------------------------------------------------
Rload  E1   load 10k
Vsense load cap  0
Cblock cap  E2   100n
Ce1    E1   0    10p
Ce2    E2   0    10p
.ic v(cap)={start} v(E1)=0 v(E2)=0

* tight tolerances, because the settled voltage sums a cycle's error over some 200 cycles
.options reltol=1e-5 abstol=1e-15 vntol=1e-9

.control
set noaskquit
let clock = 5e-6
let step  = 100e-9
let probe = 0.01
let limit = 5
let least = 0
let drift = 0

* -----------------------------------------------------------------------------
* Cycle map and settled cycle, every SHORT length and both signs
* -----------------------------------------------------------------------------
foreach clocks 1 2 3 4 5 6 7 8 64
  alterparam short_clocks = $clocks
  let tstop = (32 + $clocks) * clock
  let anodic_start = 0
  let cathodic_start = 0
  foreach sign 1 -1
    alterparam sign = $sign
    alterparam start = 0
    reset
    tran $&step $&tstop
    let residual = v(cap) - v(E2)
    let end_from_zero = residual[length(residual) - 1]
    set offset = "$&end_from_zero"
    destroy all

    alterparam start = $&probe
    reset
    tran $&step $&tstop
    let residual = v(cap) - v(E2)
    let end_from_probe = residual[length(residual) - 1]
    let slope = (end_from_probe - $offset) / probe
    let settled = $offset / (1 - slope)
    set slope = "$&slope"
    set settled = "$&settled"
    destroy all

    alterparam start = $settled
    reset
    tran $&step $&tstop
    let residual = v(cap) - v(E2)
    let end_settled = residual[length(residual) - 1]
    * settled currents, clock 20 and clock 4
    meas tran anodic_amplitude avg i(Vsense) from=100u to=105u
    meas tran cathodic_amplitude avg i(Vsense) from=20u to=25u
    * clock 11 and clock 2
    meas tran anodic_low min i(Vsense) from=55u to=60u
    meas tran anodic_high max i(Vsense) from=55u to=60u
    meas tran cathodic_low min i(Vsense) from=10u to=15u
    meas tran cathodic_high max i(Vsense) from=10u to=15u
    let change = abs(end_settled / $settled - 1) * 100
    let excursion = max(-anodic_low, anodic_high - anodic_amplitude)
    let outside_anodic = excursion / anodic_amplitude * 100
    let excursion = max(cathodic_high, cathodic_amplitude - cathodic_low)
    let outside_cathodic = excursion / -cathodic_amplitude * 100
    set change = "$&change"
    set outside_anodic = "$&outside_anodic"
    set outside_cathodic = "$&outside_cathodic"
    destroy all

    let drift = max(drift, $change)
    let anodic_start = max(anodic_start, $outside_anodic)
    let cathodic_start = max(cathodic_start, $outside_cathodic)
    if $sign > 0
      let settled_mv = $settled * 1000
      if $clocks = 1
        let map_slope = $slope
        let map_offset = $offset
      end
    end
  end
  echo "settled_$clocks = $&settled_mv"
  echo "anodic_start_$clocks = $&anodic_start"
  echo "cathodic_start_$clocks = $&cathodic_start"
  if least = 0
    if max(anodic_start, cathodic_start) <= limit
      let least = $clocks
    end
  end
end

* -----------------------------------------------------------------------------
* Long run against the map, SHORT 1 clock, anodic excess
* -----------------------------------------------------------------------------
alterparam short_clocks = 1
alterparam sign = 1
alterparam start = 0
reset
let cycles = 300
let tstop = cycles * 33 * clock
tran $&step $&tstop
let residual = v(cap) - v(E2)
let long_end = residual[length(residual) - 1]
set long_end = "$&long_end"
destroy all
let predicted = map_offset * (1 - map_slope ^ cycles) / (1 - map_slope)
let long_run_error = ($long_end / predicted - 1) * 100
let removed = (1 - map_slope) * 100

echo "removed = $&removed"
echo "settle_drift = $&drift"
echo "long_run_error = $&long_run_error"
echo "short_least = $&least"
.endc

.end
