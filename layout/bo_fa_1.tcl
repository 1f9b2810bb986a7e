# ==========================================================================
# bo_fa_1.tcl
# Full adder: 28-transistor mirror adder
# ==========================================================================

# ------------------------------------------------------------------
# Device widths (um), one per diffusion segment
# ------------------------------------------------------------------
bo::widths {
    MN1  0.54  MN2  0.54  MN3  0.54  MN4  0.54  MN5  0.54  MN13 0.54
    MP1  0.86  MP2  0.86  MP3  0.86  MP4  0.86  MP5  0.86  MP13 0.86
    MN6  0.46  MN7  0.46  MN8  0.46  MN9  0.46
    MN10 0.46  MN11 0.46  MN12 0.46  MN14 0.46
    MP6  0.58  MP7  0.58  MP8  0.58  MP9  0.58
    MP10 0.58  MP11 0.58  MP12 0.58  MP14 0.58
}

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
# Carry stage with the CO inverter, then the sum stage with the S
# inverter. The diffusion breaks once, between x2 and VSS.
# columns   1 cn   2 B   3 A   4 CI   5 B   6 A
#           7 A    8 CI  9 B  10 cn  11 CI 12 B  13 A  14 sn
bo::cell bo_fa_1 18 0.495 {
    {CO/CO {MN13 MP13 cn} VSS/VDD {MN1 MP1 B} x1/p1 {MN2 MP2 A} cn/cn
     {MN5 MP5 CI} x2/p2 {MN4 MP4 B} VSS/VDD {MN3 MP3 A} x2/p2}
    {VSS/VDD {MN6 MP6 A} z1/q1 {MN8 MP8 CI} VSS/VDD {MN7 MP7 B} z1/q1
     {MN9 MP9 cn} sn/sn {MN12 MP12 CI} z2/q2 {MN11 MP11 B} z3/q3
     {MN10 MP10 A} VSS/VDD {MN14 MP14 sn} S/S}
}

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
bo::jumper JL {3 6 7 13}
set pin_a [bo::pin_pad R1 3]

bo::track T1 2 9
bo::pad T1 5
bo::track T2 9 12
set pin_b [bo::pin_pad R5 12]

bo::jumper JU {4 8 11}
set pin_ci [bo::pin_pad R5 4]

# ------------------------------------------------------------------
# Internal nets and joins
# ------------------------------------------------------------------
# cn to the CO inverter and to the sum stage
bo::internal 3> {1 10}

# sn's vertical steps right, clear of the cn contact on column 10.
bo::internal 10> {14} 0.21

bo::link n 4> 6>
bo::link p 4> 6>
bo::link n 7> 9>
bo::link p 7> 9>

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
bo::pin A  input  signal $pin_a
bo::pin B  input  signal $pin_b
bo::pin CI input  signal $pin_ci
bo::pin CO output signal [bo::edge_output <1]
bo::pin S  output signal [bo::edge_output 14>]
bo::rail_pins

bo::finish $::env(BUILD) {CO S A B CI VDD VSS}
