* LO line load of the power-up benches
* 110 fF in three sections with 8 ohm between them, so the clock core sees the array's line.
.subckt startup_line line vss
xr1 line mid vss rsil w=2u l=1u
xr2 mid far vss rsil w=2u l=1u
xc0 line vss cparasitic c=36f
xc1 mid vss cparasitic c=37f
xc2 far vss cparasitic c=37f
.ends startup_line
