* edge sizes of the primitives at one operating point

* Every device has its gate and drain at VDD (NMOS) or at ground (PMOS), and a 0 V source in
* each drain reads its current.

* supply
Vdd vdd 0 {vdd}

* nmos_w0p42_l0p5_f1
X0 d0d vdd 0 0 nmos_w0p42_l0p5_f1
Vd0d vdd d0d 0

* pmos_w0p42_l0p5_f1
X1 d1d 0 vdd vdd pmos_w0p42_l0p5_f1
Vd1d d1d 0 0

* pmos_w0p42_l0p5_f1_double
X2 d2d 0 vdd vdd 0 pmos_w0p42_l0p5_f1_double
Vd2d d2d 0 0

* nmos_w0p425_l0p505_f2
X3 d3d vdd 0 0 nmos_w0p425_l0p505_f2
Vd3d vdd d3d 0

* pmos_w0p425_l0p505_f2
X4 d4d 0 vdd vdd pmos_w0p425_l0p505_f2
Vd4d d4d 0 0

* nmos_w2_l2p335_f3
X5 d5d vdd 0 0 nmos_w2_l2p335_f3
Vd5d vdd d5d 0

* pmos_w3_l3p535_f5
X6 d6d 0 vdd vdd pmos_w3_l3p535_f5
Vd6d d6d 0 0

* pmos_w3_l3p535_f5_double
X7 d7d 0 vdd vdd 0 pmos_w3_l3p535_f5_double
Vd7d d7d 0 0

* pmos_w5_l4_f2
X8 d8d 0 vdd vdd pmos_w5_l4_f2
Vd8d d8d 0 0

* nmos_w5_l8_f2
X9 d9d vdd 0 0 nmos_w5_l8_f2
Vd9d vdd d9d 0

* nmos_w2_l20_f1
X10 d10d vdd 0 0 nmos_w2_l20_f1
Vd10d vdd d10d 0

* pmos_w2_l20_f2
X11 d11d 0 vdd vdd pmos_w2_l20_f2
Vd11d d11d 0 0

* nmos_w27p39_l0p5_f40
X12 d12d vdd 0 0 nmos_w27p39_l0p5_f40
Vd12d vdd d12d 0

* pmos_w27p39_l0p5_f40
X13 d13d 0 vdd vdd pmos_w27p39_l0p5_f40
Vd13d d13d 0 0

* nmirror_w2_l1_f3_r3_2
X14 d14d d14ds vdd 0 0 nmirror_w2_l1_f3_r3_2
Vd14d vdd d14d 0
Vd14ds vdd d14ds 0

* pmirror_w20_l0p5_f8_r4_1
X15 d15d d15ds 0 vdd vdd 0 pmirror_w20_l0p5_f8_r4_1
Vd15d d15d 0 0
Vd15ds d15ds 0 0

* narray_w0p42_l2p335_aba
X16 d16d d16e vdd 0 0 narray_w0p42_l2p335_aba
Vd16d vdd d16d 0
Vd16e vdd d16e 0

* parray_w2_l0p5_abba_rows2
X17 d17d d17e 0 vdd vdd parray_w2_l0p5_abba_rows2
Vd17d d17d 0 0
Vd17e d17e 0 0

* npair_w0p42_l0p5_f2
X18 d18d d18e vdd vdd 0 0 npair_w0p42_l0p5_f2
Vd18d vdd d18d 0
Vd18e vdd d18e 0

* pmos_w100_l0p5_f2_butted, its body joined to its source (ports D G S)
X19 d19d 0 vdd pmos_w100_l0p5_f2_butted
Vd19d d19d 0 0

* nmos_w100_l0p5_f2_butted, its body joined to its source (ports D G S)
X20 d20d vdd 0 nmos_w100_l0p5_f2_butted
Vd20d vdd d20d 0

.control
set num_threads=1
op
echo "nmos_w0p42_l0p5_f1, drain D"
let current = 1e6 * abs(i(vd0d))
echo "on_current_ua = $&current"
echo "pmos_w0p42_l0p5_f1, drain D"
let current = 1e6 * abs(i(vd1d))
echo "on_current_ua = $&current"
echo "pmos_w0p42_l0p5_f1_double, drain D"
let current = 1e6 * abs(i(vd2d))
echo "on_current_ua = $&current"
echo "nmos_w0p425_l0p505_f2, drain D"
let current = 1e6 * abs(i(vd3d))
echo "on_current_ua = $&current"
echo "pmos_w0p425_l0p505_f2, drain D"
let current = 1e6 * abs(i(vd4d))
echo "on_current_ua = $&current"
echo "nmos_w2_l2p335_f3, drain D"
let current = 1e6 * abs(i(vd5d))
echo "on_current_ua = $&current"
echo "pmos_w3_l3p535_f5, drain D"
let current = 1e6 * abs(i(vd6d))
echo "on_current_ua = $&current"
echo "pmos_w3_l3p535_f5_double, drain D"
let current = 1e6 * abs(i(vd7d))
echo "on_current_ua = $&current"
echo "pmos_w5_l4_f2, drain D"
let current = 1e6 * abs(i(vd8d))
echo "on_current_ua = $&current"
echo "nmos_w5_l8_f2, drain D"
let current = 1e6 * abs(i(vd9d))
echo "on_current_ua = $&current"
echo "nmos_w2_l20_f1, drain D"
let current = 1e6 * abs(i(vd10d))
echo "on_current_ua = $&current"
echo "pmos_w2_l20_f2, drain D"
let current = 1e6 * abs(i(vd11d))
echo "on_current_ua = $&current"
echo "nmos_w27p39_l0p5_f40, drain D"
let current = 1e6 * abs(i(vd12d))
echo "on_current_ua = $&current"
echo "pmos_w27p39_l0p5_f40, drain D"
let current = 1e6 * abs(i(vd13d))
echo "on_current_ua = $&current"
echo "nmirror_w2_l1_f3_r3_2, drain D"
let current = 1e6 * abs(i(vd14d))
echo "on_current_ua = $&current"
echo "nmirror_w2_l1_f3_r3_2, drain DS"
let current = 1e6 * abs(i(vd14ds))
echo "on_current_ua = $&current"
echo "pmirror_w20_l0p5_f8_r4_1, drain D"
let current = 1e6 * abs(i(vd15d))
echo "on_current_ua = $&current"
echo "pmirror_w20_l0p5_f8_r4_1, drain DS"
let current = 1e6 * abs(i(vd15ds))
echo "on_current_ua = $&current"
echo "narray_w0p42_l2p335_aba, drain D"
let current = 1e6 * abs(i(vd16d))
echo "on_current_ua = $&current"
echo "narray_w0p42_l2p335_aba, drain E"
let current = 1e6 * abs(i(vd16e))
echo "on_current_ua = $&current"
echo "parray_w2_l0p5_abba_rows2, drain D"
let current = 1e6 * abs(i(vd17d))
echo "on_current_ua = $&current"
echo "parray_w2_l0p5_abba_rows2, drain E"
let current = 1e6 * abs(i(vd17e))
echo "on_current_ua = $&current"
echo "npair_w0p42_l0p5_f2, drain D1"
let current = 1e6 * abs(i(vd18d))
echo "on_current_ua = $&current"
echo "npair_w0p42_l0p5_f2, drain D2"
let current = 1e6 * abs(i(vd18e))
echo "on_current_ua = $&current"
echo "pmos_w100_l0p5_f2_butted, drain D"
let current = 1e6 * abs(i(vd19d))
echo "on_current_ua = $&current"
echo "nmos_w100_l0p5_f2_butted, drain D"
let current = 1e6 * abs(i(vd20d))
echo "on_current_ua = $&current"
.endc

.end
