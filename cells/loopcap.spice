* loop capacitor, MIM from vctrl to vss
.subckt loopcap vctrl vdd vss

* 5 units of 10 um by 10 um, about 0.15 pF each and 0.76 pF in all
* With the self-biased pump the bandwidth is about alpha (1 - L_int/T) / (2 pi R_v C), so the
* count sets it at every code and reference. The pump charges the whole VCTRL node, a fifth
* more than these five (0.89 pF at tt). Five give a worst bandwidth over every code from 200
* to 320 MHz of about 2.5, 4.2 and 6.3 MHz at slow, tt and fast in the model.
xC1 vctrl vss cap_cmim w=10u l=10u
xC2 vctrl vss cap_cmim w=10u l=10u
xC3 vctrl vss cap_cmim w=10u l=10u
xC4 vctrl vss cap_cmim w=10u l=10u
xC5 vctrl vss cap_cmim w=10u l=10u
.ends loopcap
