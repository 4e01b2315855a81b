* one finger of each RF device beside the circuit, for V_DSAT and current
* The extracted core is flat and split finger by finger, so its devices have no names to
* probe. Each copy is held at its device's terminal voltages through unity VCVSs, so it
* loads nothing. The gate feeds carry no DC current, so each gate sits at its bias line.
* Finger widths follow lna_cg, lna_cancel and lna_combiner.

ep1d p1d 0 xdut.xcore.y 0 1
ep1g p1g 0 xdut.vg1 0 1
ep1s p1s 0 rfin 0 1
xp1 p1d p1g p1s 0 sg13_lv_nmos w=2u l=0.13u ng=1

ep2nd p2nd 0 rfout 0 1
ep2ng p2ng 0 xdut.vb2 0 1
xp2n p2nd p2ng 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1

ep2pd p2pd 0 rfout 0 1
ep2pg p2pg 0 xdut.vbp 0 1
ep2ps p2ps 0 vdd 0 1
xp2p p2pd p2pg p2ps p2ps sg13_lv_pmos w=2.5u l=0.13u ng=1

ep3d p3d 0 rfout 0 1
ep3g p3g 0 xdut.vb3 0 1
xp3 p3d p3g 0 0 sg13_lv_nmos w=2.2u l=0.13u ng=1

