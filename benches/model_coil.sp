* model_coil: the coil's macro model alone (netlist/coil.spice), its differential admittance
* (the model bench, diatank/model.py, sets the .param line below and nothing else). A floating
* 1 A AC current between the ends; CT reaches ground only through a noiseless 1 Gohm (a DC path
* for the solver: in the VCO, differential currents leave the centre tap at AC ground by
* symmetry); the substrate nodes through the model's own networks. Writes coil.txt: frequency
* and y = 1 / v(p,n) from p_flo to p_fhi in p_n linear points, then lf.txt: z = v(p,n) at 50 and
* 51 and 52 MHz (its inductance, against the model bench's L(T)).
.param p_flo=1.8e9 p_fhi=3.4e9 p_n=33
X1 p n ct sp sn 0 coil
I1 n p dc 0 ac 1
RCT ct 0 1e9 noisy=0
.ac lin {p_n} {p_flo} {p_fhi}
.control
run
let y = 1 / v(p,n)
set wr_singlescale
set wr_vecnames
wrdata coil.txt y
ac lin 3 50e6 52e6
let z = v(p,n)
wrdata lf.txt z
.endc
