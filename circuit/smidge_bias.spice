.subckt smidge_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT1 IOUT2
Xcore VDD VSS PG PC SU G4 DA smidge_core
Xstartup VDD VSS PG PC G4 DA smidge_startup
Xdac VDD VSS PG PC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IDAC smidge_dac
Xsink VDD VSS PG PC IDAC IOUT1 IOUT2 smidge_sink
.ends
