* receiver with its DATA pin load, and the four correlators on SLICE, shared by the chain benches
* the deck gives the nets vdda, vddd, iref, range, inp, inn and vcm, and the parameters period and reset
xrx vdda 0 inp inn vcm iref range data slice wake_rx

* pin rating of DATA, and the correlator's input and wire on SLICE
CDATA data 0 1p
CSLICE slice 0 5f

* four correlators a quarter clock apart cover every sampling phase
xcorrelators vddd 0 slice wake0 wake1 wake2 wake3 correlators period={period} reset={reset}
