.subckt nelvo_core VIN VSS VREF FB VOUT A G IADP PEA PCAS NEA NCAS PBU NBU
XEA VIN VSS VREF FB A VOUT IADP PEA PCAS NEA NCAS nelvo_ea
XBUF VIN VSS A G SNS NA IADP PBU NBU nelvo_buf
XSRE VSS G SNS NBU NA nelvo_sre
.ends
