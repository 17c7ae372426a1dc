# Loop filter preset check stalls on a slow preset edge

The preset transient check at tt aborted with "timestep too small" about 9.5 ns into a 20 ns ramp on vc_preset, which was fed through 1 kOhm with a 1 ns time step. The failure stayed with both preset switch devices removed, so the cause is the slowly switching minimum inverter pair on vc_preset together with the coarse step, not the switch itself. The check passes when vc_preset has a 30 ps edge, as a logic driver gives it, and also passes with reltol=1e-4. You should drive vc_preset with a real logic edge in any deck that toggles it.
