.subckt smidge_bias VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT1 IOUT2
Xcore VDD VSS PG PC SU G4 DA EN ENB smidge_core
Xstartup VDD VSS PG PC G4 DA PD EN ENB smidge_startup
Xdac VDD VSS PG PC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IDAC smidge_dac
Xsink VDD VSS PG PC IDAC IOUT1 IOUT2 EN ENB smidge_sink
.ends
