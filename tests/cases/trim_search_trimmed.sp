trim_search test check of one code through the tree
.param vref8 = 1.19 share = 0.0045 held = 6 shift = 0
vvref vref 0 {vref8*(1 + (held - 8)*share) + shift}
vtrim3 trim3 0 {1.2*floor(held/8)}
vtrim2 trim2 0 {1.2*(floor(held/4) - 2*floor(held/8))}
vtrim1 trim1 0 {1.2*(floor(held/2) - 2*floor(held/4))}
vtrim0 trim0 0 {1.2*(held - 2*floor(held/2))}
.control
set filetype=binary
op
write trim_search_trimmed.raw
.endc
.end
