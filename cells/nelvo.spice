.subckt nelvo VIN VSS VOUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RET
XBIAS VIN VSS PBIAS PCAS NBIAS NCAS START nelvo_bias
XCORE VIN VSS VREF FB VOUT A G IADP PEA PCAS NEA NCAS PBU NBU nelvo_core
XPASS VIN VSS G VOUT IADP nelvo_pass
XCLAMP VIN VSS VOUT A G PEA NEA START CLB nelvo_clamp
XLAD VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RSG VIN VSS nelvo_ladder
XMODE VIN VSS RET VOUT A IADP PBIAS PCAS NBIAS NCAS RSG PEA NEA PBU NBU FB VREF CLB nelvo_mode
.ends
