# rppd and rhigh at tt (resistors_mod.lib and cornerRES.lib of ihp-sg13g2): sheet resistance,
# width offset in um, end resistance in Ohm um at each end, the part of it that postsim=1
# takes off each end, and tc1 and tc2 of the body and of the ends
set ::kit_resistors {
    rppd  {rsh 260  dw 0.012 rz 35 rqrc 4.5 tc1 170e-6  tc2 0.4e-6 tc1rc -950e-6  tc2rc 0}
    rhigh {rsh 1360 dw -0.08 rz 80 rqrc 4.5 tc1 -2300e-6 tc2 2.1e-6 tc1rc -2300e-6 tc2rc 2.1e-6}
}
