# VGND drawn as two tiles that meet at x = 0.2 um
magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 40 48
rect 40 -48 96 48
rect 0 618 96 714
<< labels >>
flabel metal1 s 48 0 48 0 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 48 666 48 666 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
<< end >>
