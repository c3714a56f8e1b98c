* fusrec recording channel

.subckt fusrec elec ref out ibias trim0 trim1 trim2 trim3 pd track rec drive discharge rst vdd vss
xbias ibias pd vbp vbpc vbn vbnc iref vdd vss bias
xdac ref vpr lout vpl iref trim0 trim1 trim2 trim3 pd vdd vss trim_dac
xsh elec ain ref track rec drive discharge pd vbn vdd vss sample_hold
xlna ain ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd vss lna
xout lout out vbp pd vdd vss output_stage
.ends fusrec
