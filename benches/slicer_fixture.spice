* slicer alone on its bias block, with the detector and pin loads of the chain
* supplies, the slicer on its own so that its current is seen alone
VDDA vdda 0 {vdd}
VSLICER vdda_slicer 0 {vdd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* the other bias outputs sink into levels near their blocks' own
VAMP iamp 0 0.9
VDET idet 0 0.3
VRES ires 0 0.8
CVCM vcm 0 10p
xbias vdda 0 iref range vcm iamp idet ires islc idlt bias

* detector followers as sources: about 7 MOhm (1/gm at 5 nA) on the 4 pF hold capacitors
VREF ref_source 0 {ref_level}
RREF ref_source ref 7meg
CREF ref 0 4p
RENV env_source env 7meg
CENV env 0 4p

xslicer vdda_slicer 0 env ref islc idlt slice data slicer
* correlator input and wire, and the pin rating
CSLICE slice 0 5f
CDATA data 0 1p
