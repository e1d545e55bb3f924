* wigmat_core, extracted by the project
.subckt wigmat_core INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS
.ends wigmat_core
