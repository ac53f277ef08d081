.subckt nelvo_core VIN VSS VREF FB VOUT A G IADP PBIAS PCAS NBIAS NCAS
XEA VIN VSS VREF FB A VOUT IADP PBIAS PCAS NBIAS NCAS nelvo_ea
XBUF VIN VSS A G SNS NA IADP PBIAS NBIAS nelvo_buf
XSRE VSS G SNS NBIAS NA nelvo_sre
.ends
