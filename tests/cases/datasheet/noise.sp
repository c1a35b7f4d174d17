noise test network
vsupply vdda 0 dc 3.3 ac 1
rtop vdda vref 250k
rbot vref 0 250k
cload vref 0 2p
.control
set num_threads=1
noise v(vref) vsupply dec 10 0.1 1meg
setplot noise1
write noise_spectrum.raw onoise_spectrum
.endc
.end
