* ------------------------------------------------------------------------------
* loalign.sp   Lumped LO delay section for phase alignment
* ------------------------------------------------------------------------------
* A low-pass pi section matched to z0 whose phase lag at f0 is theta degrees,
* the lumped form of a short line. Its lag grows nearly in step with
* frequency, as the upper quad's delay does.

.subckt loalign in_p in_n out_p out_n gnd theta=65 f0=78e9 z0=50
.param w0     = {6.283185307*f0}
.param rad    = {theta*3.141592654/180}
.param lline  = {z0*sin(rad)/w0}
.param cend   = {(1-cos(rad))/(w0*z0*sin(rad))}
.param side   = {(sqrt(0.0256+6e15*cend)-0.16)/3*1e-6}

xc1p   in_p  gnd   cap_cmim w={side} l={side}              $ end caps, kit MIM
xc1n   in_n  gnd   cap_cmim w={side} l={side}
xlp    in_p  out_p ind      l={lline} f0={f0}              $ series arm, Q = 15
xln    in_n  out_n ind      l={lline} f0={f0}
xc2p   out_p gnd   cap_cmim w={side} l={side}
xc2n   out_n gnd   cap_cmim w={side} l={side}

.ends loalign
