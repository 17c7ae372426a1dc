# Integrating amplifier out of saturation at the working vc

With equal starving devices in the skew stage the loop settled with vc near 0.30 V. There the integrating amplifier's NMOS had under 0.1 V across it, and its gain fell from about 100 to 5. The corrected duty then followed the input, 50.5 % from 45 % and 49.9 % from 55 % (runs duty-dev/w45 and w55, tt, 4 GHz).

Fix. The pull-up's starving device is four fins against one for the pull-down, which moves the working vc to 0.36 to 0.44 V over the corners, inside the amplifier's high-gain range. A fixed bias on the pull-up with vc on the pull-down alone was tried first. It halved the loop's sensitivity and needed vc from 0.32 to beyond 0.57 V (runs duty-dev/x45 and x55).
