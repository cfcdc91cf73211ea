* clipping_opamp  Ideal stand-in of the amplifier whose output clips unequally
* Open-loop gain from .param gain; the output saturates UPPER above and LOWER
* below 0.6 V, from .param upper and .param lower.
.subckt opamp VDD VSS INP INN OUT IBIAS
bout OUT VSS v = 0.6 + (v(INP,INN) > 0 ? {upper}*tanh({gain}*v(INP,INN)/{upper}) : {lower}*tanh({gain}*v(INP,INN)/{lower}))
.ends opamp
