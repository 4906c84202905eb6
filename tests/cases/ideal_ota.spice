* Ideal amplifier with the pins of ota, for the tests of the benches' arithmetic.
* The differential gain is 1e6 with no pole, the output common mode is vcm, and
* the reference current flows to vss through 10 kohm.
.subckt ota inp inn outp outn senp senn vcm ibias trim4 trim3 trim2 trim1 trim0 cal vdd vss
eoutp outp vcm inp inn 5e5
eoutn outn vcm inn inp 5e5
rbias ibias vss 10k
.ends
