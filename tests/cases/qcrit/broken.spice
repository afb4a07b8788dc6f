* dose_dlxtp_st_1 with nets M and QI on a device of an unknown model
.subckt dose_dlxtp_st_1 D GATE Q VGND VNB VPB VPWR
X0 m D qi VNB nokit_nfet w=0.64 l=0.15
R1 qi Q 1k
.ends
