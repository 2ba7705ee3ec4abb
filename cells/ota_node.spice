* Integrating node cell

* The drawn cell (layout/ota_node.tcl). The cmc network and the top-up pair of each node stay in
* the filter, since they differ from node to node.
.subckt ota_node inp inn cmp cmn cmc outp outn q m t0 t1 t2 mode vcm vdd vss
* reader of this node, with its common-mode feedback: GF, 1.35 unit OTAs (409 uS at tt), the
* scale that puts the output noise under 450 uVrms with the supply current under 6 mA
Xota inp inn cmp cmn cmc outp outn vcm vdd vss ota_full size=1.35
* trimmed capacitor pair of this node
Xbank inp inn q m t0 t1 t2 mode vdd vss capbank
.ends ota_node
