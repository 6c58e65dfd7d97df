* nextstage: the buffer's load in benches (hand-written; benches only, not part of the IP).
* It stands for the input of the circuit that takes the VCO's output: a differential pair (as in
* a divide-by-2 or a mixer's LO driver), DC-coupled to OUTP/OUTN, with its own tail and bias,
* plus the wiring from the IP's output pins to it.
* Sizes: pair w=10u l=0.13u ng=2 each; tail 200 uA from a 10:1 mirror (w=20u l=1u over a
* w=2u l=1u diode carrying 20 uA); resistive loads 2 kohm from the stage's own 1.2 V supply.
* Wiring: 20 fF a side (about 150 um of Metal3/4 to the next block).
* The stage's own supply and reference (VNS, INS) are ideal here: they stand for the next
* block's rails, which are outside this IP.
.subckt nextstage INP INN VSS
VNS vns VSS 1.2
INS vns nb 20u
XMD nb nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMT tail nb VSS VSS sg13_lv_nmos w=20u l=1u ng=4 m=1
XM1 dp INP tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM2 dn INN tail VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
RLP vns dp 2k
RLN vns dn 2k
CWP INP VSS 20f
CWN INN VSS 20f
.ends nextstage
