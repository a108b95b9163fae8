* ------------------------------------------------------------------------------
* stand_in.spice - test stand-in for kag_bias with a known wake
* ------------------------------------------------------------------------------
* Hand figures at VDD = 1.6 V (VREF = 0.736 V). Every current is 10 uA times
* WAKE, which follows PD's fall at 20.5 ns through 20 kOhm and 1 pF (tau =
* 20 ns), so each enters its 2% band at 20 ln 50 = 78.24 ns. XR and VR copy
* VREF through 1 kOhm. XR sits 736 / 175 = 4.206 mV low on the 174 kOhm load,
* and the bench's 62.5 mV tone reaches it through 20 fF (159.15 kOhm at
* 50 MHz) against 1 kOhm || 174 kOhm = 994.3 Ohm: 62.5 x 994.3 / 159158 =
* 0.3905 mV peak. The
* supply carries IB, IBT1, IBT2 and 1.6 GOhm, so 30.001 uA on and 1 nA off.
.subckt kag_bias VDD VSS PD VREF XR VR IB IBT1 IBT2 CB1 CB2
BON ON VSS V = 0.5 * (1 - tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / 0.01))
RWAKE ON WAKE 20k
CWAKE WAKE VSS 1p
GIB VDD IB WAKE VSS 10u
GIBT1 VDD IBT1 WAKE VSS 10u
GIBT2 VDD IBT2 WAKE VSS 10u
GCB1 CB1 VSS WAKE VSS 10u
GCB2 CB2 VSS WAKE VSS 10u
EXR XRS VSS VREF VSS 1
RXR XRS XR 1k
EVR VRS VSS VREF VSS 1
RVR VRS VR 1k
RLEAK VDD VSS 1.6g
.ends
