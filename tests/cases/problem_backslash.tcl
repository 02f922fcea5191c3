# a command continued by a backslash
netlist build/netlist/rc_oscillator.spice
limits signoff/rc_oscillator.limits.toml
match pair \
    {xcmp_h.xm1 xcmp_h.xm2}
match pair {xcmp_h.xm3 xcmp_h.xm4}
