* sf_buffer large-signal tone
* Default supply, ahead of the models so that a corner header can override it
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/cgm_bias.spice
.include ../../circuits/sf_buffer.spice

* Tone amplitude in units of 10 mV, so that the runs below can name their results by it
.param centivolts=30

* Supplies and bias
vdd vdd 0 {vdd}
xbias vbn vbp vdd 0 cgm_bias

* Core outputs, 500 MHz tone per side through 250 Ohm around 1.2 V
vsrcp srcp 0 sin(1.2 {centivolts / 100} 500meg 0 0 0)
vsrcn srcn 0 sin(1.2 {centivolts / 100} 500meg 0 0 180)
rsrcp srcp inp 250
rsrcn srcn inn 250

* Buffer and mixer load
xbuf inp inn outp outn vbn vbp vdd 0 sf_buffer
cloadp outp 0 500f
cloadn outn 0 500f
rload outp outn 20k

.control
set num_threads=1
save v(outp) v(outn) v(vdd)

* Run both amplitudes, 0.30 V for distortion and 0.35 V for headroom
foreach level 30 35
  alterparam centivolts=$level
  reset

  * Take vdsat from the operating point, since device parameters are not updated during tran
  op
  set vdsat_fp = "$&@m.xbuf.xfp.msky130_fd_pr__pfet_01v8[vdsat]"
  set vdsat_fn = "$&@m.xbuf.xfn.msky130_fd_pr__pfet_01v8[vdsat]"
  set vdsat_sp = "$&@m.xbuf.xsp0.msky130_fd_pr__pfet_01v8[vdsat]"
  set vdsat_sn = "$&@m.xbuf.xsn0.msky130_fd_pr__pfet_01v8[vdsat]"

  echo "sf_buffer_tran: 30 ns at 0.$level V peak per side"
  tran 2p 30n 0 2p

  * Find the least saturation margin over the last 5 periods
  let window = time ge 20n
  let far = 9 * (1 - window)
  let follower_min = min(vecmin(v(outp) * window + far) - abs($vdsat_fp), vecmin(v(outn) * window + far) - abs($vdsat_fn))
  let source_min = min(vecmin((v(vdd) - v(outp)) * window + far) - abs($vdsat_sp), vecmin((v(vdd) - v(outn)) * window + far) - abs($vdsat_sn))
  set follower_$level = "$&follower_min"
  set source_$level = "$&source_min"
  echo "sf_buffer_tran: least margin $&follower_min V on the followers, $&source_min V on the sources"

  * Take harmonics 1 and 3 over the same 5 periods on a uniform grid
  linearize v(outp) v(outn)
  let window = (time ge 20n) & (time lt 30n - 1p)
  let out = (v(outp) - v(outn)) * window
  let phase = 2 * pi * 500e6 * time
  let h1 = sqrt(mean(out * cos(phase))^2 + mean(out * sin(phase))^2)
  let h3 = sqrt(mean(out * cos(3 * phase))^2 + mean(out * sin(3 * phase))^2)
  let fund = 2 * h1 / mean(window)
  let hd3 = db(h3 / h1)
  if fund < 0.1
    echo "sf_buffer_tran: ERROR, no tone at the output"
    quit 1
  end
  set fund_$level = "$&fund"
  set hd3_$level = "$&hd3"
  echo "sf_buffer_tran: 0.$level V in, $&fund V differential out, HD3 $&hd3 dBc"
end

* Report distortion at 0.30 V and headroom at 0.35 V
echo "hd3_dbc = $hd3_30"
echo "fund_out_v = $fund_30"
echo "sat_follower_v = $follower_35"
echo "sat_source_v = $source_35"
quit 0
.endc
.end
