* values of the resistor and capacitor cells

* supplies and the cells
Vdiv vfb 0 1.5
Xdiv vfb fb 0 0 fb_divider
Vbias p 0 1.0
Xbias p 0 0 bias_resistor
Vsense isns 0 0.1
Xsense isns 0 0 sense_resistor
Vcap top 0 dc 0 ac 1
Xcap top 0 cc_mim

.control
set num_threads=1
op
let error = 100 * (v(vfb) / v(fb) / 3 - 1)
echo "divider_error_pct = $&error"
let divider = 1.5 / abs(i(vdiv)) / 1000
echo "divider_kohm = $&divider"
let bias = 1.0 / abs(i(vbias)) / 1000
echo "bias_kohm = $&bias"
let sense = 0.1 / abs(i(vsense))
echo "sense_ohm = $&sense"
ac lin 1 1meg 1meg
let miller = mag(i(vcap)) / (2 * pi * 1e6) * 1e12
echo "miller_pf = $&miller"
.endc

.end
