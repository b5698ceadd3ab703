* bench environment: supply, reference, range and column loads

VDD VDD 0 {vdd}

* 10 uA reference from VDD through the source's own impedance
IREF VDD IREF 10u
RREF VDD IREF 50meg
CREF IREF 0 0.5p

* column loads, ideal and of fixed value at every corner; VMP and VMN read the resistor current.
* The loads make no noise, so that .noise gives the DAC's own.
CLP IOUTP 0 1p
RLP IOUTP LP 1k noisy=0
VMP LP 0 0
CLN IOUTN 0 1p
RLN IOUTN LN 1k noisy=0
VMN LN 0 0
