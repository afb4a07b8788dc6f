# No device rows
cell dose_case_1
pins A Y VGND VNB VPB VPWR
function Y {!A}

