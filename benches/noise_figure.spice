* Noise figure referred to the source resistors' own noise

.control
set num_threads=1
* Points-per-summary of 1 keeps every device's contribution
noise v(outp,outn) vsp lin 1 500e6 500e6 1
setplot noise1

* Reference the source resistors' own noise
let nf_db = 10 * log10(onoise_spectrum^2 / (onoise_rsp^2 + onoise_rsn^2))
print nf_db

* Keep every contribution for the split
set wr_singlescale
set wr_vecnames
wrdata noise_split.txt all
.endc

