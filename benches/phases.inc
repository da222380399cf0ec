* one slot of code u-1 from bench sources that follow the controller's table, cycle 0 at t0
.param edge = 1n
.param hi = {vdd}
vrst rst 0 pwl(0 {hi} {t0+4*u*tc} {hi} {t0+4*u*tc+edge} 0)
vpre pre 0 pwl(0 {hi} {t0+(4*u+1)*tc} {hi} {t0+(4*u+1)*tc+edge} 0)
vfb fb 0 pwl(0 0 {t0+(4*u+2)*tc} 0 {t0+(4*u+2)*tc+edge} {hi})
vclr clr 0 pwl(0 {hi} {t0+(5*u+2)*tc} {hi} {t0+(5*u+2)*tc+edge} 0)
vs1 s1 0 pwl(0 0 {t0+5*u*tc} 0 {t0+5*u*tc+edge} {hi} {t0+12*u*tc} {hi} {t0+12*u*tc+edge} 0)
vrefclr refclr 0 pwl(0 0 {t0+(12*u-5)*tc} 0 {t0+(12*u-5)*tc+edge} {hi} {t0+(12*u-4)*tc} {hi} {t0+(12*u-4)*tc+edge} 0)
vrefchg refchg 0 pwl(0 0 {t0+(12*u-4)*tc} 0 {t0+(12*u-4)*tc+edge} {hi} {t0+12*u*tc} {hi} {t0+12*u*tc+edge} 0)
varm arm 0 pwl(0 0 {t0+(12*u+1)*tc} 0 {t0+(12*u+1)*tc+edge} {hi} {t0+(13*u+3)*tc} {hi} {t0+(13*u+3)*tc+edge} 0)
vs2 s2 0 pwl(0 0 {t0+5*u*tc} 0 {t0+5*u*tc+edge} {hi} {t0+20*u*tc} {hi} {t0+20*u*tc+edge} 0)
vtau0 tau0 0 {hi*(u-1-2*floor((u-1)/2))}
vtau1 tau1 0 {hi*(floor((u-1)/2)-2*floor((u-1)/4))}
vtau2 tau2 0 {hi*floor((u-1)/4)}
