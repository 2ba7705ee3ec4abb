* Integrating node cell

.subckt ota_node inp inn cmp cmn cmc outp outn t0 t1 t2 vcm vdd vss
* reader of this node, with its common-mode feedback
Xota inp inn cmp cmn cmc outp outn vcm vdd vss ota_full
* trimmed capacitor pair of this node
Xbank inp inn t0 t1 t2 vdd vss capbank
.ends ota_node
