* CTIA loop gain with the cell on the working electrode
* Hold and integrate modes at -500, 0 and +500 nA through the cell, at E = 0.
.control
set sweep = icell
set cases = ( "-500n" "0" "500n" )
.endc
.include $ROOT/benches/randles.spice
.include $ROOT/benches/ctia_loop_body.spice
.param icell=0

* cell at E = 0 with the stated current
xcell ce re we randles cdl={cdl} diffusion={diffusion} icell={icell} e=0
.end
