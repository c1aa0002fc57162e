resnoise: thermal noise of the predriver's res_high_po resistors against 4kTR

* the Rf size and the bias size, each into a capacitor, from a source that noise takes as a short
vin in 0 dc 0 ac 1
xrf in outrf 0 sky130_fd_pr__res_high_po w=0.69 l=20.1
crf outrf 0 1p
xbias in outbias 0 sky130_fd_pr__res_high_po w=1 l=92.5
cbias outbias 0 1p

* resistance of a copy of each, from 10 mV across it
vprobe probe 0 10m
xrfdc probe rfdc 0 sky130_fd_pr__res_high_po w=0.69 l=20.1
vrfdc rfdc 0 0
xbiasdc probe biasdc 0 sky130_fd_pr__res_high_po w=1 l=92.5
vbiasdc biasdc 0 0
btemp temp 0 v = temper

.control
set num_threads=1
op
let kt = 1.380649e-23 * (v(temp) + 273.15)
let r_rf_ohm = 10m / i(vrfdc)
let r_bias_ohm = 10m / i(vbiasdc)
echo "r_rf_ohm = $&r_rf_ohm"
echo "r_bias_ohm = $&r_bias_ohm"

* density at 100 kHz, far below both corners, and the total, which is kT/C for any R
noise v(outrf) vin dec 10 1k 100g
noise v(outbias) vin dec 10 1k 100g
let frequency_hz = noise1.frequency[20]
echo "frequency_hz = $&frequency_hz"

* named plots, so that a failed run gives no figure rather than the other resistor's
let fourktr_rf = 4 * op1.kt * op1.r_rf_ohm
let density_rf = noise1.onoise_spectrum[20] ^ 2
let density_over_4ktr_rf = density_rf / fourktr_rf
let total_over_ktc_rf = noise2.onoise_total ^ 2 / (op1.kt / 1p)
let fourktr_bias = 4 * op1.kt * op1.r_bias_ohm
let density_bias = noise3.onoise_spectrum[20] ^ 2
let density_over_4ktr_bias = density_bias / fourktr_bias
let total_over_ktc_bias = noise4.onoise_total ^ 2 / (op1.kt / 1p)
echo "fourktr_rf = $&fourktr_rf"
echo "density_rf = $&density_rf"
echo "density_over_4ktr_rf = $&density_over_4ktr_rf"
echo "total_over_ktc_rf = $&total_over_ktc_rf"
echo "fourktr_bias = $&fourktr_bias"
echo "density_bias = $&density_bias"
echo "density_over_4ktr_bias = $&density_over_4ktr_bias"
echo "total_over_ktc_bias = $&total_over_ktc_bias"
.endc
.end
