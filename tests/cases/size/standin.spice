* rect144 stand-in for the size comparison: schematic-level control around swn, swp and drv of a netlist folder

* BIAS GENERATOR
* Self-biased current reference (rppd degeneration) with a weak start-up leak; vbn sinks 5 uA per 2u/2u
.subckt bias vbn VDDA VSS
XMN1 vbn vbn VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMN2 nd2 vbn ns2 VSS sg13_hv_nmos w=8u l=2u ng=1
XMP1 nd2 nd2 VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XMP2 vbn nd2 VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XMS vbn VSS VDDA VDDA sg13_hv_pmos w=0.3u l=20u ng=1
XR ns2 VSS VSS rppd w=0.5e-6 l=36e-6
.ends bias

* CODE DACS
* 4-bit binary DAC of unit sinks with a base of 4 units, into a diode PMOS
.subckt dac4 vbp b0 b1 b2 b3 vbn VDDA VSS
XMD vbp vbp VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1
XMB vbp vbn VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMW0 n0 vbn VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMW1 n1 vbn VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMW2 n2 vbn VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMW3 n3 vbn VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS0 vbp b0 n0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS1 vbp b1 n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS2 vbp b2 n2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS3 vbp b3 n3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends dac4

* The on-pulse lines starve the pull-down, so their DAC current is turned over into an NMOS bias
.subckt dacpw vbnpw b0 b1 b2 b3 vbn VDDA VSS
Xdac vbp b0 b1 b2 b3 vbn VDDA VSS dac4
XMM vbnpw vbp VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1
XMD vbnpw vbnpw VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends dacpw

* COMPARATOR
* Common-gate comparator, LEG against VOUT; outn is low while LEG is above VOUT
.subckt cmp LEG outn vbn VDDA VSS
XM1 cg cg VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1
XM2 co cg LEG VDDA sg13_hv_pmos w=4u l=0.4u ng=1
XMS1 cg vbn VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMS2 co vbn VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMP outn co VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
XMN outn co VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends cmp

* LOGIC
.subckt nand2 y a b VDD VSS
XMPA y a VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMPB y b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMNA y a n1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNB n1 b VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends nand2

* DELAY LINES AND PULSE GATE
* t_d: two inverters starved on the pull-up, so both edges of x are delayed;
* t_pw: one inverter starved on the pull-down; pulsen is low for t_pw after x rises
.subckt dly in pulsen vbptd vbnpw VDDD VSS
XMS1 p1 vbptd VDDD VDDD sg13_hv_pmos w=2u l=1u ng=1
XMP1 s1 in p1 VDDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN1 s1 in VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS2 p2 vbptd VDDD VDDD sg13_hv_pmos w=2u l=1u ng=1
XMP2 x s1 p2 VDDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN2 x s1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP3 yn x VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN3 yn x n3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS3 n3 vbnpw VSS VSS sg13_hv_nmos w=1u l=1u ng=1
Xg pulsen x yn VDDD VSS nand2
.ends dly

* EDGE FLAG
* Latched comparator (StrongARM), LEG against VOUT, evaluated while clk is high
.subckt flag out LEG VOUT clk VDDA VSS
XMT t clk VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMI1 a LEG t VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMI2 b VOUT t VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMNA outn out a VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMNB out outn b VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPA outn out VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
XMPB out outn VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1
XMRA outn clk VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
XMRB out clk VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1
.ends flag

* INVERTER
.subckt inv y a VDD VSS
XMP y a VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN y a VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends inv

* TOP
* drv comes from the netlist folder and runs from VDRV, so that its current is measured apart
* from the logic's VDDD. Each switch terminal passes through a 0 V source, so that the switch
* currents and the power of each switch cell are measured at the cell.
.subckt rect144 RFP RFN VOUT VCAP VDDA VDDD VDRV VSS TD0 TD1 TD2 TD3 PW0 PW1 PW2 PW3 FON FOFF
Vnp RFP nrfp 0
Vnn RFN nrfn 0
Xswn nrfp nrfn VSS swn
VpaL RFP paleg 0
VpaG GA pagate 0
VpaO VOUT paout 0
XswpA paleg pagate paout VSS swp
VpbL RFN pbleg 0
VpbG GB pbgate 0
VpbO VOUT pbout 0
XswpB pbleg pbgate pbout VSS swp
Cdecap VCAP VSS 100p

Xbias vbn VDDA VSS bias
Xdactd vbptd TD0 TD1 TD2 TD3 vbn VDDA VSS dac4
Xdacpw vbnpw PW0 PW1 PW2 PW3 vbn VDDA VSS dacpw

XcmpA RFP cana vbn VDDA VSS cmp
XcmpB RFN canb vbn VDDA VSS cmp

* Set by leg B's crossing, reset by leg A's: q starts leg A's timing, qn leg B's
Xla q canb qn VDDD VSS nand2
Xlb qn cana q VDDD VSS nand2

XdlyA q pna vbptd vbnpw VDDD VSS dly
XdlyB qn pnb vbptd vbnpw VDDD VSS dly

* pna is low during the on-pulse, and drv inverts, so one inverter of the logic comes first
XinvA pa pna VDDD VSS inv
XinvB pb pnb VDDD VSS inv
XdrvA pa GA VDRV VSS drv
XdrvB pb GB VDRV VSS drv

* The flags evaluate while clk is high, so pa clocks the turn-on flag and pna the turn-off flag
XflagOn FON RFP VOUT pa VDDA VSS flag
XflagOff FOFF RFP VOUT pna VDDA VSS flag
.ends rect144
