* Decision core: voltage-ratio and current-ratio dividers and the comparator
.subckt rcc_core vdv vdi vinf vref ibias_v ibias_i ibias_c strobe above vdda vctrl vss

* divider V, r_V = (vdv - vref)/vinf
Xdivv vdv vref vinf vss ibias_v divider_v_out vdda vss divider rnum=2e6 rden=5e6 rout=1.7e6 dencopy=2

* divider I, r_I = (vdi - vref)/(vdv - vref)
* The two scales differ by tau_D2/tau_D1 = 4, so the outputs are equal where
* r_I/tau_D2 = r_V/tau_D1, the maximum power point. Its output resistor is 0.95 Mohm, set in the
* whole circuit at typical. The ratio alone gives 1.06 Mohm, and 0.848 Mohm balances the two
* dividers on ideal inputs at the 20 uW MPP, but with that value the loop took no step toward
* V_MPP from 12% above it at 20 uW.
Xdivi vdi vref vdv vref ibias_i divider_i_out vdda vss divider rnum=0.25e6 rden=0.5e6 rout=0.95e6 dencopy=1

* above = 1 when r_I/tau_D2 > r_V/tau_D1
Xcmp divider_i_out divider_v_out strobe above ibias_c vdda vctrl vss comparator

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
