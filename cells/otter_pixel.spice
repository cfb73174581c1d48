* otter_pixel
.subckt otter_pixel pd rd rst sel col vdda vssa
* reset switch, l 2.4u for a quarter of the threshold mismatch area against the replica stack
* w 0.6u keeps the overlap to rst, and so the taper's coupling into pd, small
xreset rd rst pd vssa sg13_hv_nmos w=0.6u l=2.4u ng=1
* follower at four times the first area, its vgs against the replica loop's copy sets the spread
* of the end-of-taper conductance
xfollow vdda pd source vssa sg13_hv_nmos w=2u l=1.2u ng=1
* select, about 2 kohm on, under 30 mV at 5 uA
xselect source sel col vssa sg13_hv_nmos w=2u l=0.6u ng=1

* smallest mim, brings pd up to its 12 fF ceiling so the follower's gate noise weighs less
xcpd pd vssa cap_cmim w=1.14u l=1.14u
cw_pd pd vssa 0.5f ; est wire
.ends
