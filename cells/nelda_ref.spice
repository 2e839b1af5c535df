.subckt nelda_ref VDD VSS EN RANGE VREF
xcore VDD VSS EN VCORE IBP VG VG nelda_core
xamp VDD VSS EN IBP VCORE FB VREF nelda_amp
xdiv VDD VSS RANGE VREF FB nelda_fbdiv
xdecap VREF VSS nelda_decap
.ends nelda_ref
