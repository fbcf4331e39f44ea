# an nfet 0.42 um wide with a piece of n diffusion above it, for the poly.8 and difftap.3 limits of the tuning pass
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 333 518 704
<< pwell >>
rect 0 0 480 333
<< nmos >>
rect 100 47 130 131
<< ndiff >>
rect 40 47 100 131
rect 130 47 190 131
rect 40 230 190 290
<< poly >>
rect 100 21 130 47
rect 100 131 130 180
<< metal1 >>
rect 0 -48 480 48
rect 0 618 480 714
<< labels >>
flabel metal1 s 240 0 240 0 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 240 666 240 666 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite birow_r333_site
string LEFsymmetry X Y
<< end >>
