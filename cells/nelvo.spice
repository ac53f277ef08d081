.subckt nelvo VIN VSS VOUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XBIAS VIN VSS PBIAS PCAS NBIAS NCAS START nelvo_bias
XCORE VIN VSS VREF FB VOUT A G IADP PBIAS PCAS NBIAS NCAS nelvo_core
XPASS VIN VSS G VOUT IADP nelvo_pass
XCLAMP VIN VSS VOUT A G PBIAS NBIAS START nelvo_clamp
XLAD VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VIN VSS nelvo_ladder
.ends
