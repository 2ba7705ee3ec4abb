# N-well tap strip

# Draw an n-tap contact over the box, with its local interconnect and implant
# The kit draws p-taps (sky130::subconn_draw) but has no procedure for n-taps.
proc ntap_draw {} {
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    box grow e -0.12um
    box grow w -0.12um
}
