* The cells of bench step
* ota
.subckt ota inp inn outp outn vdd vss
.ends
