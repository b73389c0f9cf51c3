* clock_route, extracted by Magic
.subckt clock_route CK VSS
Cw0 CK VSS 4.63701e-14
Cw1 CK untied_substrate 6.27e-17
Cw2 VSS untied_substrate 1.78657e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clock_route
