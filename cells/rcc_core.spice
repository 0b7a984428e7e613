* Decision core: voltage-ratio and current-ratio dividers and the comparator
.subckt rcc_core vdv vdi vinf vref ibias_v ibias_i strobe above vdda vctrl vss

* divider V, r_V = (vdv - vref)/vinf
Xdivv vdv vref vinf vss ibias_v divider_v_out vdda vss divider rnum=4e6 rden=12e6 rout=4e6 numcopy=2 dencopy=8

* divider I, r_I = (vdi - vref)/(vdv - vref), at half the scale of divider V
Xdivi vdi vref vdv vref ibias_i divider_i_out vdda vss divider rnum=1.5e6 rden=8e6 rout=4.9e6 numcopy=1 dencopy=1

* above = 1 when r_I/2 > r_V
Xcmp divider_i_out divider_v_out strobe above ibias_v vdda vctrl vss comparator

* wire estimates
CWvdv vdv vss 5f
CWvdi vdi vss 5f
CWvinf vinf vss 5f
CWvref vref vss 5f
CWdivv divider_v_out vss 10f
CWdivi divider_i_out vss 10f
CWstrobe strobe vss 5f
CWabove above vss 5f
.ends rcc_core
