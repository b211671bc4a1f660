* wiring resistance of the output-stage arrays at 30 mA

* Use KLU, as the replica bench does, for the 10,600 wire resistors of the extracted arrays.
.option klu

* supplies
Vdd vdd 0 {vdd}

* output PMOS fully on, both drains sunk together
* out_pmos ports: D DS G S SUB, its body joined to its source by butted taps
Xp dp dp 0 vdd 0 out_pmos
Ip dp 0 30m

* PMOS reference: one kit device of the same 90 fingers
Xpref dpref 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=90 mult=90
Ipref dpref 0 30m

* output NMOS fully on, both drains fed together
Xn dn dn vdd 0 0 out_nmos
In vdd dn 30m

* NMOS reference: one kit device of the same 100 fingers
Xnref dnref vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=100 mult=100
Inref vdd dnref 30m

* gate of the output PMOS driven at 10 MHz, drains held, for the resistance of its gate wiring
* By hand, each 98/0.5 um finger holds 196 squares of poly at Magic's 48.2 ohm/sq, and the extraction puts
* its gate terminal at mid-height. Contacted at both ends, a finger is two halves of 4.72 kohm, each with a
* 152 ohm gate contact, in parallel (2.44 kohm), so 90 fingers give 27.1 ohm (54.2 ohm from one end).
* At 875ec32 the bench printed 29.07 ohm at tt, and tests/test_butted.py holds that figure within 0.8 to
* 1.25 times the count.
Xpg dpg dpg gpg vdd 0 out_pmos
Vdpg dpg 0 {vdd - 0.5}
Vgpg gpg 0 dc 1.5 ac 1
Xpgref dpgref gpgref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=90 mult=90
Vdpgref dpgref 0 {vdd - 0.5}
Vgpgref gpgref 0 dc 1.5 ac 1

.control
set num_threads=1
let load = 30m
op

* compare the drops across cell and reference
let pmos_drop = v(vdd) - v(dp)
let pmos_reference = v(vdd) - v(dpref)
let nmos_drop = v(dn)
let nmos_reference = v(dnref)
let pmos_wiring = (pmos_drop - pmos_reference) / load
let nmos_wiring = (nmos_drop - nmos_reference) / load
let pmos_drop_mv = 1000 * pmos_drop
let pmos_reference_mv = 1000 * pmos_reference
let nmos_drop_mv = 1000 * nmos_drop
let nmos_reference_mv = 1000 * nmos_reference
echo "pmos_drop_mv = $&pmos_drop_mv"
echo "pmos_reference_mv = $&pmos_reference_mv"
echo "nmos_drop_mv = $&nmos_drop_mv"
echo "nmos_reference_mv = $&nmos_reference_mv"
echo "pmos_wiring_ohm = $&pmos_wiring"
echo "nmos_wiring_ohm = $&nmos_wiring"

* real part of the gate's input impedance, cell less kit device
ac lin 1 10meg 10meg
let gate_cell = real(v(gpg) / (-i(vgpg)))
let gate_reference = real(v(gpgref) / (-i(vgpgref)))
let gate_ohm = gate_cell - gate_reference
echo "pmos_gate_ohm = $&gate_ohm"
.endc
.end
