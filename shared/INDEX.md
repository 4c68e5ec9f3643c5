# shared/ index

Copied by command from ../shared (never retyped). First line of each file, as found:

| file | bytes | first line |
|---|---|---|
| mission.txt | 5367 | I need a Python tool, TEDAC, that compiles a four-channel drift-tube readout tile on SKY130 from lea |
| NOTES.md | 6525 | # Tool recipes and reference figures (measured on this machine kind, Dec 2026) |
| seeds/000_c5268c0c79576cbe.txt | 5668 | Time-Delay-Based Analog Front-End for Monitored Drift Tubes in 65 nm CMOS with < 200 ns Baseline Rec |
| seeds/001_f10dc630fbe27a11.txt | 6330 | BROOKHAVEN |
