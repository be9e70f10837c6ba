* two_level.sp  two-level netlist for the subcircuit walk
.subckt pair in_p in_n out_p out_n tail gnd
xq1 out_p in_p tail gnd npn13G2 Nx=2
xq2 out_n
+ in_n tail gnd npn13G2
+ Nx=2
xrt tail mid gnd rppd w=1u l=2u
xct mid 0 cap_cmim w=5u l=5u
.ends pair

.subckt stage a_p a_n y_p y_n vcc gnd
xp a_p a_n y_p y_n t gnd pair
xqt t bias gnd gnd npn13G2 Nx=4
xn bias bias gnd gnd sg13_hv_nmos w=2u l=1u
.ends stage

.subckt top in_p in_n out_p out_n vcc gnd
xs1 in_p in_n m_p m_n vcc gnd stage
xs2 m_p m_n out_p out_n
+ vcc gnd stage
.ends top
