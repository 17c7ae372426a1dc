# Model held lock with vctrl past the rails

The warming case's verdict got a case that must fail: the logic bench warms the first-cut corner's tuning by 0.5 % and by 30 % to 200 % over 4 ms. Every one of them kept lock, even with three times the band current.

## Cause

The model's pump was two ideal current sources with no headroom, and the control shape table extrapolated past its ends. A ring that the control window could not reach drove vctrl past vdd or below 0 V, and the loop stayed in lock there, so no drift could make the warming case lose lock.

## Fix

Each pump source now falls linearly to zero over the stretch from the characterised window's edge to its rail (0.15 V from each rail at every corner), and vctrl and the series node are held between the rails. A model test drives the ring at 0.3 and 3 times its band current with the codes held and checks that vctrl stops between the window and the rail. It fails on the earlier model. In the logic bench's warming case a 0.5 % drift keeps lock and a 60 % drift loses it (30 % is still taken up by the first-cut corner's window). Inside the window the model is unchanged, and the logic bench passes every case as before.
