LNA noise figure sweep for the model fit

.include lna_cells.spice
.param vdd=1.8
* Gain mode: 0 for high gain, 1 for low gain, on the low_gain pin at CMOS levels
.param lg=0

vdd vdd 0 {vdd}
vlg low_gain 0 {lg * vdd}
xdut inp inn outp outn low_gain vdd 0 lna_top

* Source: 50 Ohm per side through the fixture's 1 nF capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
ccp ap inp 1n
ccn an inn 1n

* Mixer load; its resistor's noise belongs to the mixer
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k noisy=0

* Circuit temperature, read back at the operating point
bnoise_kelvin noise_kelvin 0 v=temper+273.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let source_kelvin = v(noise_kelvin)
set source_kelvin = $&source_kelvin

* Sweep, keeping the source resistors' own contributions
noise v(outp,outn) vsp dec 20 10meg 3g 1
setplot noise1

* Refer the figure to a 290 K source at every frequency
let source_at = onoise_rsp^2 + onoise_rsn^2
let source_290 = source_at * 290 / $source_kelvin
let nf_db = 10 * log10((onoise_spectrum^2 - source_at + source_290) / source_290)
wrdata block_noise.txt nf_db
.endc

.end
