# Folded-cascode output current below target

A plain folded cascode with a 24 uA tail under 15 uA top sources was meant
to give min(Itail, Ip) of output current both ways at no extra supply
current. At tt with 300 mV of input overdrive it gave 3 uA sourcing and
1.6 uA sinking, against the 14 uA that the wake-up and the zero frame need.

When one fold node collapses, the tail node falls until the off-side input
device again carries Itail - Ip, so the output current stays near
2 Ip - Itail until the overdrive reaches about 0.5 V.

The OTA is now a recycling folded cascode. Each input is split into four
28/1 low-Vt quarters, and two of them drive 3:1 PMOS mirrors onto the
opposite fold. Gm is 0.288 mS at ff_hot and the output current at 100 mV of
overdrive is 19.9 uA sourcing and 20.2 uA sinking there, from 26.7 uA
(benches/ota_dc.sp, schematic).
