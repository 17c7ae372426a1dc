# No shared pump range after the gain rescale

## What was seen

With the V-to-I's gain step cut to a quarter (0.175 uS a code), `make bounds` on the model bench's characterisations at tt, ss, ff and ss with R and C at 0.8 (runs model-tt, model-ss, model-ff and model-ss-rc08, schematic) found no range of icp16 codes that every set could share with a search room of 1.5 in bandwidth. Each set then kept its own rectangle: icp16 39 to 253 over the sets, about 40 distinct pump codes at N = 16 and 8. The mismatch bench measures every one of them over 20 seeds at three control voltages, which at about 4 CPU-minutes a code at tt would have cost well over an hour a corner.

## Cause

Class 3 holds tt, ss and ff with their passive crossings together, so the spread of Icp·Kvco inside it is about 1.5 to 1. Inside the guarded window (5.1 to 11.76 MHz) its widest rectangle spans only 1.54 to 1.56, at one pump range of its own, and no other range leaves it 1.5. Before the rescale the coarse gain steps near code 0 hid this: a whole set took only a few gain codes.

## Fix

The search room is 1.45 (`search_room` in the model's analysis header), about six and a half search steps of 6 %. The generator at 1.45 gives every set icp16 80 to 103 (67 to 143 uA over the corners at N = 16) with gains 30 to 189, so the loop reaches three pump codes (79 at N = 8, 80 and 103). Rooms of 1.4, 1.35 and 1.3 move the shared range up to icp16 108, 134 and 157, with lower gains; 1.45 keeps the most room that still shares one range. The model's test of the shared range keeps its known answer at 1.5 and checks 1.45 beside it.
