# Charge pump up/down ratio under mismatch

The earlier pump matched its sources to a replica branch through an amplifier, so the up/down ratio of each code rested on four independent devices (source, sink, replica source, replica sink), and a buffer of about 15 uA held the dummy node. With 15 mV of threshold mismatch at ss the log of the up/down ratio had a sigma near 0.5, and a 71 ps reset pulse turned that into +47 / -28 ps of static phase error at one sigma. At Icp = 147 uA a 10 % imbalance railed the dummy node.

The pump now has no replica. While up and dn are both low, the real source and sink currents meet at the dummy node, and an amplifier moves the source bias until the dummy node sits at vctrl. The devices that later drive vctrl are therefore the ones that were balanced, and the residual mismatch is the amplifier's offset over the output resistance, plus the threshold difference between the output and dummy steering switches. Each input and load device of the amplifier, and each steering switch, is split into parallel devices so that the offset averages several draws. The static phase error over 20 seeds is given in the mismatch bench's figures.
