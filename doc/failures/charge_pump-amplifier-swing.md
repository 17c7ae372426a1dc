# Charge pump mirror amplifier output swing

In the DC sweep at tt with vctrl at 0.15 V, the replica node stayed at 0.205 V and the pump lost its active mirror. The first amplifier was two five-transistor halves with their outputs tied, so the output sat on an input-pair drain and could not rise above the PMOS tail node (about 0.42 V with the inputs at 0.15 V), while vbp needs about 0.41 V or more. The amplifier was changed so that both input pairs feed diodes and the output is mirrored from them, which lets vbp swing freely. The replica now tracks vctrl within 4 mV over the window at every corner.
