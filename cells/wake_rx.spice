* bourn-wake receiver, analog top level
.subckt wake_rx VDDA VSS INP INN VCM IREF RANGE DATA SLICE
xbias VDDA VSS IREF RANGE VCM IAMP IDET IRES ISLC IDLT bias
xamp VDDA VSS INP INN RANGE IAMP OUTP OUTN carrier_amp
xdet VDDA VSS OUTP OUTN IDET IRES ENV REF envelope_detector
xslicer VDDA VSS ENV REF ISLC IDLT SLICE DATA slicer
.ends wake_rx
