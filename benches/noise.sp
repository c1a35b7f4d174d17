gavcurveref output noise

.include fixture.inc
vvdda vdda_source 0 dc {vdd} ac 1
vvddd vddd_source 0 dc {vddd}
vpd pd_source 0 dc 0

* KLU gives wrong noise, so keep the sparse solver
.option sparse

.control
set num_threads=1
set filetype=binary

* Record the running point
op
write noise_op.raw v(vref)

* Integrate the flicker band with every device's share
noise v(vref) vvdda dec 20 0.1 10 1
print all > noise_0p1_10hz.txt

* Integrate the wide band with every device's share
noise v(vref) vvdda dec 20 10 100k 1
print all > noise_10hz_100khz.txt

* Keep the whole spectrum for the datasheet
noise v(vref) vvdda dec 20 0.1 100k
setplot noise5
write noise_spectrum.raw onoise_spectrum
.endc

.end
