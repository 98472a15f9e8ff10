* sf_buffer small-signal response
* Default supply, ahead of the models so that a corner header can override it
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/cgm_bias.spice
.include ../../circuits/sf_buffer.spice

* Supplies, the buffer on its own
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}

* Bias
xbias vbn vbp vdd 0 cgm_bias

* Core outputs, 250 Ohm per side around 1.2 V
* The source resistors are noiseless so that the noise run shows the buffer alone.
vsrcp srcp 0 dc 1.2 ac 0.5
vsrcn srcn 0 dc 1.2 ac 0.5 180
rsrcp srcp inp 250 noisy=0
rsrcn srcn inn 250 noisy=0

* Buffer and mixer load
xbuf inp inn outp outn vbn vbp vddbuf 0 sf_buffer
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

.control
set num_threads=1
echo "sf_buffer_ac: solving the operating point"
op

* Supply current and saturation margins
let idd_ma = -i(vddbuf) * 1e3
let sat_follower_p_v = abs(@m.xbuf.xfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xfp.msky130_fd_pr__pfet_01v8[vdsat])
let sat_follower_n_v = abs(@m.xbuf.xfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xfn.msky130_fd_pr__pfet_01v8[vdsat])
let sat_source_p_v = abs(@m.xbuf.xsp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xsp0.msky130_fd_pr__pfet_01v8[vdsat])
let sat_source_n_v = abs(@m.xbuf.xsn0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.xsn0.msky130_fd_pr__pfet_01v8[vdsat])
let out_dc_v = v(outp)
let gm_follower_ms = @m.xbuf.xfp.msky130_fd_pr__pfet_01v8[gm] * 1e3
print idd_ma out_dc_v gm_follower_ms sat_follower_p_v sat_follower_n_v sat_source_p_v sat_source_n_v

echo "sf_buffer_ac: sweeping 100 kHz to 20 GHz"
ac dec 100 100k 20G

* Gain from the source EMF, so the input loading counts
let gain = (v(outp) - v(outn)) / (v(srcp) - v(srcn))
let gain_db_all = db(gain)
let cin_all = imag((v(srcp) - v(inp)) / 250 / v(inp)) / (2 * pi * real(frequency)) * 1e15

* Band edges 3 dB below the peak
let peak_db = vecmax(gain_db_all)
let edge_db = peak_db - 3
let f_low_hz = -1
let f_high_hz = -1
let gain_db = 999
let cin_ff = -1
meas ac gain_db find gain_db_all at=500e6
meas ac cin_ff find cin_all at=500e6
meas ac f_low_hz when gain_db_all=$&edge_db cross=1
meas ac f_high_hz when gain_db_all=$&edge_db cross=last

* Stop on any measurement that kept its sentinel
if f_low_hz < 0 | f_high_hz < 0 | gain_db > 100 | cin_ff < 0
  echo "sf_buffer_ac: ERROR, a measurement failed"
  quit 1
end

let f_low_mhz = f_low_hz / 1e6
let f_high_mhz = f_high_hz / 1e6
print gain_db peak_db f_low_mhz f_high_mhz cin_ff
set gain_500 = "$&gain_db"

echo "sf_buffer_ac: noise at 500 MHz"
noise v(outp, outn) vsrcp lin 1 500e6 500e6
setplot noise1

* Refer the differential output noise to the input and to the LNA noise factor
* behind 18 dB of core gain and a 100 Ohm differential source at 290 K
let vn_in_nv = onoise_spectrum / 10^($gain_500 / 20) * 1e9
let f_share = (vn_in_nv * 1e-9)^2 / (4 * 1.380649e-23 * 290 * 100 * 10^(18 / 10))
print vn_in_nv f_share
quit 0
.endc
.end
