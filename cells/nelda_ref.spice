.subckt nelda_ref VDD VSS EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VREF
xcore VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCORE IBP VG VG nelda_core
xamp VDD VSS EN IBP VCORE FB VREF nelda_amp
xdiv VDD VSS RANGE VREF FB nelda_fbdiv
xdecap VREF VSS nelda_decap
.ends nelda_ref
