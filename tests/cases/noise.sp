noise test divider with a white density
.param r_top = 30k
vsupply source 0 dc 4.76 ac 1
rtop source vref {r_top}
rbot vref 0 10k
.option sparse
.control
set num_threads=1
set filetype=binary
op
write noise_op.raw v(vref)
noise v(vref) vsupply dec 20 0.1 10 1
print all > noise_0p1_10hz.txt
noise v(vref) vsupply dec 20 10 100k 1
print all > noise_10hz_100khz.txt
noise v(vref) vsupply dec 20 0.1 100k
setplot noise5
write noise_spectrum.raw onoise_spectrum
.endc
.end
