* Behavioural stand-in for the trim driver's tests, on the ideal DAC law with its own slopes
.subckt smidge_bias VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT1 IOUT2
Rpd PD VSS 1G
Bcode code VSS V = (v(TRIM0) > v(VDD)/2) + 2*(v(TRIM1) > v(VDD)/2) + 4*(v(TRIM2) > v(VDD)/2)
+ + 8*(v(TRIM3) > v(VDD)/2) + 16*(v(TRIM4) > v(VDD)/2) + 32*(v(TRIM5) > v(VDD)/2)
B1 IOUT1 VSS I = imid*(48 + v(code))/80*(1 + 1e-4*(temper - 27))*(1 + 0.01*(v(VDD) - 1.8))
B2 IOUT2 VSS I = imid*(48 + v(code))/80*(1 - 2e-4*(temper - 27))*(1 + 0.01*(v(VDD) - 1.8))
Rcode code VSS 1G
Xstartup VSS standin_startup
.ends

* SN high where the outputs are too low for the running state, as in the zero-current state
.subckt standin_startup VSS
Bsn sn VSS V = imid < 30e-9 ? 1.8 : 0
Rsn sn VSS 1G
.ends
