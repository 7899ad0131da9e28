* The cells of bench model
* bgr_core, extracted by Magic
.subckt bgr_core VDD VSS
.ends bgr_core
* trim_mirror
.subckt trim_mirror VDD VSS
.ends
