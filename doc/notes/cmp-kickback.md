# cmp: common-mode kickback on SP/SN through the cascodes

What failed: with minimum-length cascodes the tt bench read 1.28 mV of kick on each sample node
(differential 0.1 mV); with L = 0.3u cascodes and a smaller pair, still 0.5 mV.

Cause: the StrongARM's input devices draw charge from OPP/OPN as XT and DI1/DI2 fall (and give it
back at reset): OPP/OPN dipped 130 mV in common mode and overshot at reset. That swing reached the
pair's drains through the cascodes' finite gm ro and through VCAS (Cgd of the cascodes), and then
SP/SN through the pair's Cgd.

Fix: cascodes at L = 0.3u; VCAS decoupled with 340 fF of cap_cmim; and a canceller on each of
OPP/OPN, a 2/3-width copy of the latch input device with source and drain on STB, whose channel
empties as the input device's fills (and the reverse at reset). A full-width copy overshot
(+180 mV on OPP at STB's edge, before XT moves). Result, tt: 0.20 mV single-ended, 0.18 mV common
mode, 0.06 mV differential (benches/blocks/cmp_tb.sp, schematic).
