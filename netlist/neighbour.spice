* neighbour: bench model of a second tank coil beside the victim, coupling into the victim's
* substrate nodes. Hand-written. A bench model, not a kit device: spur benches only.
* Topology: "Characterization and Modeling of On-Chip Inductor Substrate Coupling Effect" (Chao,
* Wong, Hsu, Chen, Leu), Section III, Fig. 6(d): four series substrate resistors Rsubc between the
* two coils' substrate nodes (a pi network), and a guard-ring leg Rgr from each substrate node to
* ground, all four of each assumed equal for a symmetric layout.
* Values: the specification's reading, Rsubc = 6 ohm/um x dist (270 ohm at 45 um, 570 ohm at
* 95 um) and Rgr = 190 ohm. That is harsher than the paper's own fit (Rsubc = 1.2 kohm at 45 um,
* rising 6 ohm/um: 1350 at 70 um, 1500 at 95 um); the specification's reading stands.
* Hand calculation (25 C, 2.44 GHz, 0.632 V peak EMF, victim's P, N and CT at AC ground): the
* neighbour's substrate nodes sit near 49 mV (Cox 52.7 fF, -j1238 ohm, into about 100 ohm to
* ground), and the 135 ohm of two Rsubc in parallel into 148 ohm at each victim node (190 ||
* 736.6 || Csub || Cox1 to the grounded P) leaves 25.5 mV peak on SP and on SN at 45 um
* (18.9 mV at 95 um), common mode to 0.3%.
*
* Ports: SP, SN: the victim coil's substrate nodes. DRV: the generator's EMF, put there by the
* bench (0 dBm available from 50 ohm is 0.632 V peak). VSS: substrate and guard ring.
* The neighbour coil follows the same temperature as the victim (same circuit, same temper).

.subckt neighbour SP SN DRV VSS dist=45
* the generator's 50 ohm source resistance, between its EMF at DRV and the neighbour's P
RG DRV NP r=50
* the neighbour: a second coil like the victim; its N (NN) and centre tap (NCT) open, as a
* driven single-ended coil is; its own Rsub || Csub go to VSS through its SUB port
XNB NP NN NCT NSP NSN VSS coil
* Rsubc: substrate resistance between each neighbour substrate node and each victim substrate
* node, 6 ohm per um of spacing (the specification's distance coefficient)
RC1 NSP SP r={6 * dist}
RC2 NSP SN r={6 * dist}
RC3 NSN SP r={6 * dist}
RC4 NSN SN r={6 * dist}
* Rgr: guard-ring pick-up beside each of the four substrate nodes, shunting injection to VSS
RG1 NSP VSS r=190
RG2 NSN VSS r=190
RG3 SP  VSS r=190
RG4 SN  VSS r=190
.ends neighbour
