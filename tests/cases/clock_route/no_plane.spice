* clock_route_no_plane, extracted by Magic
.subckt clock_route_no_plane CK VSS
Cw0 CK VSS 1.88395e-14
Cw1 CK net_0_1_88_m3 1.88395e-14
Cw2 CK untied_substrate 1.49166e-15
Cw3 VSS untied_substrate 3.75482e-15
Cw4 net_0_1_88_m3 untied_substrate 3.75482e-15
Rfloat0 net_0_1_88_m3 0 1e15
Rfloat1 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clock_route_no_plane
