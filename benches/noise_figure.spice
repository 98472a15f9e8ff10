* Noise figure against a 290 K source, at 500 MHz, at the band's ends and across the band

* Circuit temperature, read back at the operating point
bnoise_kelvin noise_kelvin 0 v=temper+273.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read the temperature of the source resistors
op
let source_kelvin = v(noise_kelvin)
set source_kelvin = $&source_kelvin

* Points-per-summary of 1 keeps every device's contribution; a run at one frequency leaves one plot
noise v(outp,outn) vsp lin 1 500e6 500e6 1
setplot noise1

* Scale the source resistors' noise to 290 K; ngspice makes it at the circuit's temperature
let source_kelvin = $source_kelvin + 0 * onoise_spectrum
let source_at = onoise_rsp^2 + onoise_rsn^2
let source_290 = source_at * 290 / source_kelvin
let nf_db = 10 * log10((onoise_spectrum^2 - source_at + source_290) / source_290)
print nf_db

* Keep every contribution for the split
wrdata noise_split.txt all

* The band's ends, each with its own split, referred to 290 K by the post step
noise v(outp,outn) vsp lin 1 100e6 100e6 1
setplot noise2
let source_kelvin = $source_kelvin + 0 * onoise_spectrum
wrdata noise_split_100mhz.txt all

noise v(outp,outn) vsp lin 1 1e9 1e9 1
setplot noise3
let source_kelvin = $source_kelvin + 0 * onoise_spectrum
wrdata noise_split_1ghz.txt all

* The band, 20 points a decade from 100 MHz to 1 GHz with both ends; a sweep leaves its spectrum in the first
* of two plots. The post step checks each file's frequencies, so a plot taken out of turn fails there.
noise v(outp,outn) vsp dec 20 100e6 1e9 1
setplot noise4
let source_kelvin = $source_kelvin + 0 * onoise_spectrum
wrdata noise_band.txt onoise_spectrum onoise_rsp onoise_rsn source_kelvin
.endc
