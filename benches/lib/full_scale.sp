* FULL SCALE
* Full scale puts sn 0.30 V below its reset level at the signal sample at every corner. The deck
* sets tline and a source vlevel from level to ground that gives each line's share of full scale.
* At gain 2 and 4 the same output swing takes a half and a quarter of the pixel swing.
* The controller holds valid back by 2 and 7 cycles at gains 2 and 4, which the integration loses.
.param settle_extra={gain == 4 ? 0.7u : gain == 2 ? 0.2u : 0}
.param swing={0.3/gain} tintegrate={tline-1.2u-settle_extra} qprobe=7.5f

* CAPACITANCE PROBE
* Two pixel copies on their own supply leave reset together, and one of them takes qprobe in
* 150 ns. The difference of their sense nodes gives the mean sense-node capacitance over about
* the swing. It is held at 330 ns, because both copies then keep falling with their dark
* current. The reset lasts 100 ns so that a run started with uic charges both copies first.
vfs_supply fs_vdd 0 {vdd}
vfs_reset fs_rst 0 pwl(0 0 100n 0 101n {vdd})
xfs_pd_a fs_a 0 photodiode
xfs_pix_a fs_a fs_col_a fs_rst fs_vdd fs_vdd 0 pixel
rfs_load_a fs_col_a 0 100k
ifs_charge fs_a 0 pwl(0 0 120n 0 121n {qprobe/150n} 271n {qprobe/150n} 272n 0)
xfs_pd_b fs_b 0 photodiode
xfs_pix_b fs_b fs_col_b fs_rst fs_vdd fs_vdd 0 pixel
rfs_load_b fs_col_b 0 100k

* bench sample-and-hold
bfs_difference fs_difference 0 v=v(fs_b)-v(fs_a)
sfs_hold fs_difference fs_held fs_track 0 fs_switch
vfs_track fs_track 0 pwl(0 1 330n 1 331n 0)
cfs_held fs_held 0 1p
.model fs_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16

* DARK CURRENT PROBE
* A third copy is held at mid-swing. Its source current is the net dark current of the sense
* node (photodiode less the reset switch), which the photocurrent leaves out.
vfs_dark fs_d 0 {vdd-0.22}
xfs_pd_d fs_d 0 photodiode
xfs_pix_d fs_d fs_col_d fs_vdd fs_vdd fs_vdd 0 pixel
rfs_load_d fs_col_d 0 100k

* PHOTOCURRENT
bph pd 0 i=v(level)*max(swing*qprobe/(tintegrate*max(v(fs_held), 0.05)) + i(vfs_dark), 0)
