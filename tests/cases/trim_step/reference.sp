trim_step test reference points through ideal drivers
.param level = 1.2105
vvref vref 0 {level}
.control
set filetype=binary
op
write trim_step_code15.raw
alterparam level = 1.1298
reset
op
write trim_step_code0.raw
.endc
.end
