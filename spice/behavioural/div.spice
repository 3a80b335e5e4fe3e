* behavioural divide-by-32 of the oscillator phase
.subckt bdiv32 phase div vss fnom=3.2g tzero=0 vdd=1.8 sharpness=20
bdiv div vss v = {vdd/2} * (1 + tanh({sharpness} * sin(2*pi*({fnom}*(time - {tzero}) + v(phase)) / 32)))
.ends bdiv32
