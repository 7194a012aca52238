* -----------------------------------------------------------------------------
* dnl.sp   DC code linearity and full scale of the channel
* -----------------------------------------------------------------------------
* Every threshold and gain code in both phases into 10 kOhm (architecture
* section 8.1). Prints, as name = value in the row's unit:
*   thr_dnl, gain_dnl   largest DNL magnitude over every step of both phases (LSB)
*   ian_fs, ica_fs      anodic and cathodic full scale (uA)
*   offset_lsb          offset LSB referred to the input (nA)
*   ratio_error         cathodic full scale against four times anodic (%)
*   unit_vsd_min        least source-drain voltage of a conducting unit (V)
*   unit_vsd_spread     spread of unit source-drain voltages, worse phase (V)
*   hbridge_drop        drop of the source and return switches, cathodic full
*                       scale (V)
* DNL of a step is (I(k+1) - I(k)) / LSB - 1, with LSB the endpoint slope of
* the code range in that phase. The spread of a phase is the greatest less the
* least source-drain voltage over its conducting threshold and gain units at
* full scale.

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD  0 {vdd}
Vground VSS  0 0
Ithresh ITH  0 2u
Ioffset IOFS 0 20n
Iinput  IIN  0 2u
Rload   E1   load 10k
Vload   load E2   0

* -----------------------------------------------------------------------------
* Code and phase selectors, set by the control section
* -----------------------------------------------------------------------------
Vphase  phase  0 0
Vthcode thcode 0 0
Vgacode gacode 0 0
Vofcode ofcode 0 0

.func bit(code, weight) = floor((code + 0.25) / weight) - 2 * floor((code + 0.25) / (2 * weight))

Banod ANOD  0 V = {vdd} * (1 - v(phase))
Bcath CATH  0 V = {vdd} * v(phase)
Bsrc1 SRC1  0 V = {vdd} * (1 - v(phase))
Bsrc2 SRC2  0 V = {vdd} * v(phase)
Bret1 RET1  0 V = {vdd} * v(phase)
Bret2 RET2  0 V = {vdd} * (1 - v(phase))
Vdum  DUM   0 0
Vshrt SHORT 0 0
Vhold HOLD  0 0
Bt0   T0    0 V = {vdd} * bit(v(thcode), 1)
Bt1   T1    0 V = {vdd} * bit(v(thcode), 2)
Bt2   T2    0 V = {vdd} * bit(v(thcode), 4)
Bg0   G0    0 V = {vdd} * bit(v(gacode), 1)
Bg1   G1    0 V = {vdd} * bit(v(gacode), 2)
Bg2   G2    0 V = {vdd} * bit(v(gacode), 4)
Bg3   G3    0 V = {vdd} * bit(v(gacode), 8)
Bo0   O0    0 V = {vdd} * bit(v(ofcode), 1)
Bo1   O1    0 V = {vdd} * bit(v(ofcode), 2)
Bo2   O2    0 V = {vdd} * bit(v(ofcode), 4)

* -----------------------------------------------------------------------------
* Channel
* -----------------------------------------------------------------------------
Xdut VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD channel

.control
set noaskquit

* -----------------------------------------------------------------------------
* Sweeps
* -----------------------------------------------------------------------------
* threshold, gain code 0
dc vthcode 0 7 1
let load = i(vload)
set thr_an = $curplot
alter vphase dc = 1
dc vthcode 0 7 1
let load = -i(vload)
set thr_ca = $curplot

* gain, 2 uA input, threshold and offset codes 0
alter vthcode dc = 0
alter vphase dc = 0
dc vgacode 0 15 1
let load = i(vload)
set gain_an = $curplot
alter vphase dc = 1
dc vgacode 0 15 1
let load = -i(vload)
set gain_ca = $curplot

* full scale, both phases; offset code 7 at gain code 15
alter vgacode dc = 15
alter vphase dc = 0
dc vthcode 7 7 1
let load = i(vload)
let vsd = vector(7)
let vsd[0] = v(VDD) - v(xdut.dt1)
let vsd[1] = v(VDD) - v(xdut.dt2)
let vsd[2] = v(VDD) - v(xdut.dt4)
let vsd[3] = v(VDD) - v(xdut.dg1)
let vsd[4] = v(VDD) - v(xdut.dg2)
let vsd[5] = v(VDD) - v(xdut.dg4)
let vsd[6] = v(VDD) - v(xdut.dg8)
set full_an = $curplot
alter vphase dc = 1
dc vthcode 7 7 1
let load = -i(vload)
let vsd = vector(7)
let vsd[0] = v(VDD) - v(xdut.dt4)
let vsd[1] = v(VDD) - v(xdut.dt8)
let vsd[2] = v(VDD) - v(xdut.dt16)
let vsd[3] = v(VDD) - v(xdut.dg4)
let vsd[4] = v(VDD) - v(xdut.dg8)
let vsd[5] = v(VDD) - v(xdut.dg16)
let vsd[6] = v(VDD) - v(xdut.dg32)
let bridge = v(xdut.src) - v(E2) + v(E1) - v(VSS)
set full_ca = $curplot
alter vphase dc = 0
alter vthcode dc = 0
dc vofcode 7 7 1
let load = i(vload)
let vsd = vector(3)
let vsd[0] = v(VDD) - v(xdut.do1)
let vsd[1] = v(VDD) - v(xdut.do2)
let vsd[2] = v(VDD) - v(xdut.do4)
set offset = $curplot

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
setplot new

let ta = {$thr_an}.load
let tc = {$thr_ca}.load
let ga = {$gain_an}.load
let gc = {$gain_ca}.load

let lsb_ta = (ta[7] - ta[0]) / 7
let lsb_tc = (tc[7] - tc[0]) / 7
let lsb_ga = (ga[15] - ga[0]) / 15
let lsb_gc = (gc[15] - gc[0]) / 15
let lsb = vector(4)
let lsb[0] = lsb_ta
let lsb[1] = lsb_tc
let lsb[2] = lsb_ga
let lsb[3] = lsb_gc
if vecmin(lsb) <= 0
  echo "dnl: a code range gives no current, no figures"
  quit
end

let dnl_ta = vecmax(abs((ta[1,7] - ta[0,6]) / lsb_ta - 1))
let dnl_tc = vecmax(abs((tc[1,7] - tc[0,6]) / lsb_tc - 1))
let dnl_ga = vecmax(abs((ga[1,15] - ga[0,14]) / lsb_ga - 1))
let dnl_gc = vecmax(abs((gc[1,15] - gc[0,14]) / lsb_gc - 1))
let dnl = vector(2)
let dnl[0] = dnl_ta
let dnl[1] = dnl_tc
let thr_dnl = vecmax(dnl)
let dnl[0] = dnl_ga
let dnl[1] = dnl_gc
let gain_dnl = vecmax(dnl)

let ian_fs = {$full_an}.load * 1e6
let ica_fs = {$full_ca}.load * 1e6

* cathodic shortfall against four times anodic, positive without mismatch
let ratio_error = (1 - ica_fs / (4 * ian_fs)) * 100

* input less the diode current, over the offset code
let offset_lsb = 2e-6 * (1 - {$offset}.load / ga[15]) / 7 * 1e9

let vsd = vector(3)
let vsd[0] = vecmin({$full_an}.vsd)
let vsd[1] = vecmin({$full_ca}.vsd)
let vsd[2] = vecmin({$offset}.vsd)
let unit_vsd_min = vecmin(vsd)

* within one phase, offset units left out
let spread = vector(2)
let spread[0] = vecmax({$full_an}.vsd) - vecmin({$full_an}.vsd)
let spread[1] = vecmax({$full_ca}.vsd) - vecmin({$full_ca}.vsd)
let unit_vsd_spread = vecmax(spread)

* source and return switch together, cathodic full scale
let hbridge_drop = {$full_ca}.bridge

echo "thr_dnl = $&thr_dnl"
echo "gain_dnl = $&gain_dnl"
echo "ian_fs = $&ian_fs"
echo "ica_fs = $&ica_fs"
echo "offset_lsb = $&offset_lsb"
echo "ratio_error = $&ratio_error"
echo "unit_vsd_min = $&unit_vsd_min"
echo "unit_vsd_spread = $&unit_vsd_spread"
echo "hbridge_drop = $&hbridge_drop"
.endc

.end
