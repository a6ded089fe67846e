* two-stage rectifier with behavioural active-diode comparator

* negative voltage converter
XMP1 a in2 in1 a sg13_hv_pmos w=400u l=1u ng=40 m=1
XMP2 a in1 in2 a sg13_hv_pmos w=400u l=1u ng=40 m=1
XMN1 in1 in2 0 0 sg13_hv_nmos w=400u l=1u ng=40 m=1
XMN2 in2 in1 0 0 sg13_hv_nmos w=400u l=1u ng=40 m=1

* active diode
XMS switch gate a vout sg13_hv_pmos w=400u l=1u ng=40 m=1
VSENSE switch vout 0

* The comparator holds MS on while v(a) > v(vout) - offset, so a positive
* offset delays turn-off past the current reversal.
BCOMP gate 0 V = v(vout) * 0.5 * (1 - tanh(2 * (v(a) - v(vout) + offset) / width))

* DC paths for the floating inputs
RIN1 in1 0 1G
RIN2 in2 0 1G
