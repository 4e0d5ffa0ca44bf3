* dp_p: PMOS differential pair (sg13_hv_pmos, 3.3 V), the project's PMOS-input pair (such as
* the booster of the OTA's NMOS cascodes, architecture 2.4).
* Hand-written reference netlist for LVS and simulation; written from the circuit, apart from
* the layout code.
*   INP, INN  gates (INP is the non-inverting input: a fall on INP pulls DP up)
*   DP, DN    drains of the INP and the INN device
*   TAIL      common source, fed by the tail current source outside this cell
*   VDD       body: the n-well and its n+ ring
*   VSS       the outer p+ ring only. It touches no device here (ptap is a wire to LVS), but it is
*             the substrate tie of the cell's surroundings, so it stays a port.
* Each side: 8 fingers of W = 5 um, L = 0.5 um, interdigitated about one centroid. Written as
* m = 8 because signoff's LVS merges parallel devices and only m multiplies. The kit's mismatch
* model scales delvto and factuo with 1/sqrt(m*w*l), as eight fingers average; its 3 nm of dl
* is one draw per instance, so m = 8 gives the pessimistic offset (docs/dp-hand-calc.md).
* Dummies: one finger at each end of the row, drain = source = TAIL, held off with gate and
* body at VDD. They are drawn, so they are written: LVS merges the two and matches them
* against the layout's, and simulation keeps their capacitance on TAIL.
.subckt dp_p INP INN DP DN TAIL VDD VSS
XMP    DP   INP TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=8
XMN    DN   INN TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=8
XMDUM1 TAIL VDD TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMDUM2 TAIL VDD TAIL VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
.ends dp_p
