* Behavioural bias generator and VMID buffer, for the bench tests with the behavioural OTRA

.subckt bias IBN1 IBN2 IBN3 IBNL IBNV IBP1 IBP2 IBP3 IBPL VDD VSS ibias=2.5u
Ibn1 VDD IBN1 {ibias}
Ibn2 VDD IBN2 {ibias}
Ibn3 VDD IBN3 {ibias}
Ibnl VDD IBNL {ibias}
Ibnv VDD IBNV {ibias}
Ibp1 IBP1 VSS {ibias}
Ibp2 IBP2 VSS {ibias}
Ibp3 IBP3 VSS {ibias}
Ibpl IBPL VSS {ibias}
.ends bias

.subckt vmid_buffer VMID IBN VDD VSS
Rbias IBN VSS 10k
Emid VMID VSS VDD VSS 0.5
.ends vmid_buffer
