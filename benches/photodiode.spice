* =============================================================================
* photodiode.spice: bench light current on the photodiode node
* =============================================================================
* The junction is drawn in the pixel (DPD): n+ on the substrate, 2.2 x 2.2 um,
* area 4.84 um^2, perimeter 8.8 um, about 4.7 fF at 1.1 V. With the pixel's
* MIM on PDN, C_PD is about 30 fF at tt. Only the light is added here.
* iph is the light current in amperes; benches that compress a frame scale it.

.subckt photodiode PDN VSS iph=0
ilight PDN VSS dc {iph}
.ends photodiode
