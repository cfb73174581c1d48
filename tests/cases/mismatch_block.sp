* block with one device of each kind whose mismatch the kit draws, and an estimated wire load
.subckt blk d vdd
xn d d 0 0 sg13_hv_nmos w=1u l=1u ng=1
xp d g vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xr g 0 vdd rppd w=0.5u l=20u
xc d 0 cap_cmim w=2u l=2u
cw d 0 1f
.ends

* the block one level down, after a capacitor that takes the first draws
.subckt top d vdd
xfirst d 0 cap_cmim w=3u l=3u
xblk d vdd blk
.ends

vdd vdd 0 3.3
