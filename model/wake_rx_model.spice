* receiver model: the Verilog-A blocks of model/wake_chain.va, with the pins of wake_rx less the bias
* the deck gives the parameters of each block through the models amplifier, detector and slicer
.subckt wake_rx_model VDDA VSS INP INN RANGE SLICE
NAMP VDDA VSS INP INN RANGE OUTP OUTN amplifier
NDET VSS OUTP OUTN ENV REF detector
NSLC VDDA VSS ENV REF SLICE slicer
.ends wake_rx_model

* the same receiver at baseband: INI and INQ carry the complex amplitude of INP - INN at the carrier
* the deck gives the parameters through the models amplifier_envelope, detector_envelope and slicer
.subckt wake_rx_envelope VDDA VSS INI INQ RANGE SLICE
NAMP VDDA VSS INI INQ RANGE OUTI OUTQ amplifier_envelope
NDET VSS OUTI OUTQ ENV REF detector_envelope
NSLC VDDA VSS ENV REF SLICE slicer
.ends wake_rx_envelope
