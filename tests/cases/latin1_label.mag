# birow_r333__fill_1 with a comment label in Latin-1
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 333 134 704
<< pwell >>
rect 0 0 96 333
<< locali >>
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 649 31 683
rect 65 649 96 683
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
<< metal1 >>
rect 0 -48 96 48
rect 0 618 96 714
<< labels >>
flabel metal1 s 48 0 48 0 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 48 666 48 666 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel nwell s 48 666 48 666 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 48 1 48 1 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel comment s 48 300 48 300 0 FreeSans 200 0 0 0 1µm
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
string LEFsite birow_r333_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 96 333
string MASKHINTS_PSDM 0 333 96 704
<< end >>
