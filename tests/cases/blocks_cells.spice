* cells as signoff lists them
.include "blocks_array.spice"
.subckt wavsti_int1_array VGP VGN OUTP OUTN
C1 VGP OUTP 1p
.ends wavsti_int1_array
