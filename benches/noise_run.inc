* noise bench, last run: the operating point at the code-8 trip from the bias sweep's state, then
* the noise at o1p, referred to the probe in the tap wire by the gain at 1 hz
vdd vdd 0 {supply}
.include $ROOT/benches/noise_circuit.inc

.control
set num_threads=1
* no klu, because it breaks .noise
option method=gear reltol=1e-4 rshunt=1e12
option gminsteps=0 srcsteps=0
optran 1 0 0 0 1u 0
option temp=$&noise_temp
op
let vref_v = v(vref)
let above_mv = (v(tap) - v(vref)) * 1e3
let comp_v = v(comp)
let o1p_v = v(o1p)
let o1m_v = v(o1m)
echo "vref_v = $&vref_v"
echo "above_mv = $&above_mv"
echo "comp_v = $&comp_v"
echo "o1p_v = $&o1p_v"
echo "o1m_v = $&o1m_v"

* the spectra are densities in V/rtHz and the totals rms volts, as ngspice gives them without sqrnoise
noise v(o1p) vprobe dec 10 1 100meg 1
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let density_1khz_nv = inoise_spectrum[30] * 1e9
echo "first_stage_gain = $&gain"
echo "input_density_1khz_nv = $&density_1khz_nv"
setplot noise2
let output_uv_rms = onoise_total * 1e6
echo "output_noise_uv_rms = $&output_uv_rms"
* every device's share, for the bench to sort by block
print all > contributions.txt
.endc
