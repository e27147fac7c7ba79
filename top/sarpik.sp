* Sarpik channel top

.subckt sarpik vdd vss in cal ibias out bl

* test charge, 200 fF
XCtest cal in cap_cmim w=11.5u l=11.5u

* signal path
Xcsa vdd vss in csa_out vfb ib_csa_n pa pgr pg na ngr ng5 vxf vyf lgp vc1 csa
Xpz csa_out pzo vfb vss pz
Xshaper vdd vss pzo bl out ib_sh shaper

* CSA references and filters, baseline, feedback gate and bias tree
Xcsa_ref vdd vss ib_csa_n ib_csa_p pa pgr pg na ngr ng5 vxf vyf lgp vc1 csa_ref
Xbaseline vdd vss bl vfb ib_bl vc1 baseline
Xbias vdd vss ibias ib_csa_n ib_csa_p ib_sh ib_bl bias

* wire loads between blocks
Xwire_in in vss cparasitic C=30f
Xwire_csa_out csa_out vss cparasitic C=20f
Xwire_pzo pzo vss cparasitic C=10f
Xwire_vfb vfb vss cparasitic C=20f
Xwire_bl bl vss cparasitic C=30f
Xwire_out out vss cparasitic C=20f
Xwire_ib_csa_n ib_csa_n vss cparasitic C=15f
Xwire_ib_csa_p ib_csa_p vss cparasitic C=15f
Xwire_ib_sh ib_sh vss cparasitic C=15f
Xwire_ib_bl ib_bl vss cparasitic C=15f
Xwire_pa pa vss cparasitic C=10f
Xwire_pgr pgr vss cparasitic C=10f
Xwire_pg pg vss cparasitic C=10f
Xwire_na na vss cparasitic C=10f
Xwire_ngr ngr vss cparasitic C=10f
Xwire_ng5 ng5 vss cparasitic C=10f
Xwire_vxf vxf vss cparasitic C=10f
Xwire_vyf vyf vss cparasitic C=10f
Xwire_lgp lgp vss cparasitic C=10f
Xwire_vc1 vc1 vss cparasitic C=15f

.ends sarpik
