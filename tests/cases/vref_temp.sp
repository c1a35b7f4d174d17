vref_temp test divider
.param r_top = 175k
vvdda vdda 0 3.3
rtop vdda vref {r_top} tc1=40e-6 tc2=2e-6
rbot vref 0 100k
.control
set num_threads=1
dc temp -20 85 5
write vref_temp.raw v(vref)
.endc
.end
