* Noise figure against a 290 K source

* Circuit temperature, read back at the operating point
bnoise_kelvin noise_kelvin 0 v=temper+273.15

.control
set num_threads=1

* Read the temperature of the source resistors
op
let source_kelvin = v(noise_kelvin)
set source_kelvin = $&source_kelvin

* Points-per-summary of 1 keeps every device's contribution
noise v(outp,outn) vsp lin 1 500e6 500e6 1
setplot noise1

* Scale the source resistors' noise to 290 K; ngspice makes it at the circuit's temperature
let source_kelvin = $source_kelvin + 0 * onoise_spectrum
let source_at = onoise_rsp^2 + onoise_rsn^2
let source_290 = source_at * 290 / source_kelvin
let nf_db = 10 * log10((onoise_spectrum^2 - source_at + source_290) / source_290)
print nf_db

* Keep every contribution for the split
set wr_singlescale
set wr_vecnames
wrdata noise_split.txt all
.endc
