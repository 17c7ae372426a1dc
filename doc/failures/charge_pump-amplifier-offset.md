# Charge pump balance amplifier offset at the top of the window

The first balance amplifier had four parallel devices for each input and load. In the mismatch bench at ss the dummy node settled up to 25 mV from vctrl (seeds 5 and 6), and with vctrl at 0.515 V the sources have only about 0.14 V across them, so their current moves steeply with that offset. Seeds 2, 3 and 5 gave 15.7, 11.0 and 18.0 ps of static phase error there, against 2 to 7 ps in the middle of the window, and the run with doubled wire loads reached 30.3 ps (spe_mean_ps 5.8, spe_sigma_ps 7.4, signoff sim mismatch at ss, schematic). A negative offset costs more than a positive one, because the source leaves saturation on that side. Each input and load device is now eight parallel devices, which brings the offset down by about 1.4.
