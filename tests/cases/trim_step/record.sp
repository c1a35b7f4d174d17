trim_step test record with the macro's settled levels
.param vref15 = 1.21 vref0 = 1.13 shift = 0 first = 15 second = 0 after = 0
* PD and the three loads as the bench drives them
vpd pd 0 pwl(0 1.2 2u 1.2 2.001u 0 10u 0 10.001u 1.2 12u 1.2 12.001u 0)
vload trim_load 0 pwl(0 0 0.5u 0 0.501u 1.2 0.6u 1.2 0.601u 0 10.5u 0 10.501u 1.2 10.6u 1.2 10.601u 0
+ 20u 0 20.001u 1.2 20.1u 1.2 20.101u 0)
* VREF wakes after each release and moves by shift after the last load
vvref vref 0 pwl(0 0 2u 0 4u {vref15} 10.05u {vref15} 10.1u 0 12u 0 14u {vref0} 20.2u {vref0}
+ 20.7u {vref0 + shift} 22.5u {vref0 + shift})
* TRIM pins hold 8 from reset, then first, second and after
vtrim3 trim3 0 pwl(0 1.2 0.65u 1.2 0.651u {1.2*floor(first/8)} 10.65u {1.2*floor(first/8)}
+ 10.651u {1.2*floor(second/8)} 20.15u {1.2*floor(second/8)} 20.151u {1.2*floor(after/8)})
vtrim2 trim2 0 pwl(0 0 0.65u 0 0.651u {1.2*(floor(first/4) - 2*floor(first/8))}
+ 10.65u {1.2*(floor(first/4) - 2*floor(first/8))} 10.651u {1.2*(floor(second/4) - 2*floor(second/8))}
+ 20.15u {1.2*(floor(second/4) - 2*floor(second/8))} 20.151u {1.2*(floor(after/4) - 2*floor(after/8))})
vtrim1 trim1 0 pwl(0 0 0.65u 0 0.651u {1.2*(floor(first/2) - 2*floor(first/4))}
+ 10.65u {1.2*(floor(first/2) - 2*floor(first/4))} 10.651u {1.2*(floor(second/2) - 2*floor(second/4))}
+ 20.15u {1.2*(floor(second/2) - 2*floor(second/4))} 20.151u {1.2*(floor(after/2) - 2*floor(after/4))})
vtrim0 trim0 0 pwl(0 0 0.65u 0 0.651u {1.2*(first - 2*floor(first/2))}
+ 10.65u {1.2*(first - 2*floor(first/2))} 10.651u {1.2*(second - 2*floor(second/2))}
+ 20.15u {1.2*(second - 2*floor(second/2))} 20.151u {1.2*(after - 2*floor(after/2))})
.control
set filetype=binary
tran 10n 22.5u
write trim_step.raw v(vref) v(pd) v(trim_load) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
