* Trim code of the channel benches

* Pick the production trim's code for the corner
* The trim bench picks code 7 at tt, 10 at slow and 5 at fast. A deck gets its
* corner's vdd and temperature but not the corner's name, so the code follows
* vdd: 1.62 V is slow, 1.98 V is fast and anything between is tt. A
* configuration whose corners pair a supply with another process sets
* trim_code in its corners' params, which replaces this choice.
.param trim_code={vdd < 1.71 ? 10 : (vdd > 1.89 ? 5 : 7)}
.csparam trim_code={trim_code}

* Split it into the four pins
.param trim_bit0={trim_code - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3={floor(trim_code/8)}
