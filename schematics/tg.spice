* tg: S/H sampling switch, a transmission gate
* Ports
*   A, B   switch terminals, interchangeable
*   CLK    NMOS gate, high closes the switch
*   CLKB   PMOS gate, the complement of CLK
*   VDD    PMOS body, n-well and its n+ ring
*   VSS    NMOS body and the p+ rings
.subckt tg A B CLK CLKB VDD VSS
XMN A CLK  B VSS sg13_hv_nmos w=1.6u l=0.45u ng=1 m=1
XMP A CLKB B VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
.ends tg
