* trip bench on models from another kit
.lib /some/where/nokit/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
