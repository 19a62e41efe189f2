* rc_load: 2.5 pF behind 10 ohm, 2.2 pF of it to vss and 0.3 pF to vdd_sink
.subckt rc_load clk vdd_sink vss
R1 clk inner 10
C1 inner vss 2.2p
C2 inner vdd_sink 0.3p
.ends rc_load

* rc_small: 1.5 pF, below the load's minimum
.subckt rc_small vss clk vdd_sink
R1 clk inner 10
C1 inner vss 1.5p
.ends rc_small

* rc_ports: a load whose supply port has another name
.subckt rc_ports clk vdd vss
C1 clk vss 2.5p
.ends rc_ports

* rc_broken: a load with a device model that no library defines
.subckt rc_broken clk vdd_sink vss
XM1 vss clk vss vss nomodel w=1u l=0.13u
.ends rc_broken
