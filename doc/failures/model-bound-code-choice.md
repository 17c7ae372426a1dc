# Bound sets chosen by area, and the pump codes that follow from a better rule

The generator used to keep the rectangle of largest code area among the codes that meet 45 deg and 5 to 12 MHz. One gain code moves fc about 15 times less than one icp16 code, so the largest area lay at high gain: icp16 9 to 33 with gain 127 to 255, about 10 GHz/V, where a fixed charge error goes as 1/Icp and the V-to-I's noise as Kvco squared. It also cut at exactly 45 deg and 5 and 12 MHz on the characterisations that judge the rows, so the rows read 45.01 deg at ss and ff.

Attempt 1. Each set kept the rectangle with the most pump current at its lowest code and then the least gain at its highest, among the rectangles that leave the widest span of the set less one search step (6 % of fc). On the tt characterisation (model bench run pump/model-tt, schematic, with the derived passive crossings and a guard band of 0.5 deg and 2 %) every set moved to icp16 223 to 255 with gain 0 to 17, 0.55 to 1.65 GHz/V. That is the right end of the code space for jitter and static phase error, but the sets ended on about 20 distinct pump codes, and the mismatch bench must measure every one of them at 20 seeds and three control voltages, about 60 CPU-minutes a corner.

Attempt 2. Every set took one shared icp16 code, the highest at which each still leaves its span on the gain axis alone. It came out at 95. Near gain 0 one gain code moves Kvco by about 8 %, so the span that a single column of gains reaches jumps by a few percent from one icp16 code to the next, and only a few codes happen to serve all sixteen sets at once.

Attempt 3. Every set shared one range of icp16 codes, the one with the highest lowest code at which each set still left its widest span less one search step with gains of its own. On the tt characterisation alone the range was icp16 136 to 153, with 0.87 to 2.68 GHz/V. With ff added (model bench run pump/model-ff), no range served every set: in class 3 the bands narrowed to 1.3 to 1.65 in bandwidth, every column of gains fell 10 % or more short of the widest rectangle, and only rectangles with many icp16 codes at high gain reached it. The fallback of attempt 1 then put class 3 at icp16 43 to 53 and 5 to 9 GHz/V. Allowing two or three search steps instead of one moved the range from icp16 61 to 111 to 157 and back, because one narrow set decided it each time.

Attempt 4, kept. The room is now absolute: the shared range is the one with the highest lowest code over which every set still has a run of gains that spans 1.5 in bandwidth, and each set takes the widest such run. A set whose widest rectangle spans less than 1.5 is left empty. With tt and ff (and the derived crossings) the range is icp16 127 to 131 in every non-empty set, 128 to 161 uA at N = 16 over those corners and 0.74 to 3.23 GHz/V, and zeta 0 in classes 1 and 2 and zeta 2 and 3 in class 3 are empty.
