# Charge pump leakage of disabled bits

At ss (125 C) the up/down mismatch at code 32 was 1.9 to 2.3 % across the window, against 0.4 % at code 128. The LVT code switches of the disabled bits leak about 0.6 uA, and the source and sink sides do not leak equally. RVT code switches brought code 32 under 0.6 %, but the DC operating point at ff (-40 C) then failed with NaN node voltages, and so did LVT code switches with l = 40n. The LVT l = 20n code switches were kept so that every corner converges, and code 32 at ss remains at the 2 % limit. A fix that gates the source and sink of a disabled bit off as well is still open.
