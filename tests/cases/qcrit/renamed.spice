* dose_dlxtp_st_1 with its storage nets renamed, so M and QI are missing
.subckt dose_dlxtp_st_1 D GATE Q VGND VNB VPB VPWR
R1 D mid 1k
R2 mid Q 1k
C1 mid VGND 1f
.ends
