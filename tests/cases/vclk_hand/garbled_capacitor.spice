* A network of the regulator's shape with round values: 4 units from VBUS to S,
* 4 from VDDLEG to S, 2 from S to VSS with T after the first, and a feedback
* string of 4 units with F after 1 from VCLK. Units are rhigh 0.6 x 20 um.
.subckt network VBUS VDD VSS EN VCLK
XR1 VBUS n1 VSS rhigh w=0.6u l=20u
XR2 n1 n2 VSS rhigh w=0.6u l=20u
XR3 n2 n3 VSS rhigh w=0.6u l=20u
XR4 n3 S VSS rhigh w=0.6u l=20u
XR5 VDDLEG m1 VSS rhigh w=0.6u l=20u
XR6 m1 m2 VSS rhigh w=0.6u l=20u
XR7 m2 m3 VSS rhigh w=0.6u l=20u
XR8 m3 S VSS rhigh w=0.6u l=20u
XR9 S T VSS rhigh w=0.6u l=20u
XR10 T VSS VSS rhigh w=0.6u l=20u
XF1 VCLK F VSS rhigh w=0.6u l=20u
XF2 F f2 VSS rhigh w=0.6u l=20u
XF3 f2 f3 VSS rhigh w=0.6u l=20u
XF4 f3 VSS VSS rhigh w=0.6u l=20u
XB1 NB BSW VSS rhigh w=0.6u l=20u
XCB VBUS S cap_cmim w=20u l=20u
XCD VDD S cap_cmim w=20u l=20u
XCS S VSS cap_cmim w=28.3u l=28.3u
C1 T VSS 1fF
.ends network
