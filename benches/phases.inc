* slots of code u-1 from bench sources that follow the controller's table, cycle 0 of the first slot at tfirst
.param edge = 1n
.param hi = {vdd}
.param period = {40*u*tc}
.param rst_end = {u == 1 ? 2 : 4*u}
vrst rst 0 pulse({hi} 0 {tfirst+rst_end*tc} {edge} {edge} {period-rst_end*tc-edge} {period})
vpre pre 0 pulse({hi} 0 {tfirst+(rst_end+1)*tc} {edge} {edge} {period-(rst_end+1)*tc-edge} {period})
vfb fb 0 pulse(0 {hi} {tfirst+(rst_end+2)*tc} {edge} {edge} {period-(rst_end+2)*tc-edge} {period})
vclr clr 0 pulse({hi} 0 {tfirst+(5*u+2)*tc} {edge} {edge} {period-(5*u+2)*tc-edge} {period})
vs1 s1 0 pulse(0 {hi} {tfirst+5*u*tc} {edge} {edge} {7*u*tc-edge} {period})
vrefclr refclr 0 pulse(0 {hi} {tfirst+(12*u-5)*tc} {edge} {edge} {tc-edge} {period})
vrefchg refchg 0 pulse(0 {hi} {tfirst+(12*u-4)*tc} {edge} {edge} {4*tc-edge} {period})
varm arm 0 pulse(0 {hi} {tfirst+(12*u+1)*tc} {edge} {edge} {(u+2)*tc-edge} {period})
vs2 s2 0 pulse(0 {hi} {tfirst+5*u*tc} {edge} {edge} {15*u*tc-edge} {period})
vtau0 tau0 0 {hi*(u-1-2*floor((u-1)/2))}
vtau1 tau1 0 {hi*(floor((u-1)/2)-2*floor((u-1)/4))}
vtau2 tau2 0 {hi*floor((u-1)/4)}
