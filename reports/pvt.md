# PVT grid (issue 10)

`python -m flow.pvt` (`make pvt`): flow.postlayout's bench and checks on every logic cell (every
drive) and both converters, extracted, on the extracted replica bias fed I_SS, over corners
tt/ss/ff/sf/fs x VDD 0.6/0.7/1.2 V, against the Verilog models.
Each vector held 4 us x 10 nA / I_SS. Pass: function equal to the model; plain outputs
within V_SW 240 mV +-10% and above 4 n U_T, SFB outputs above 4 n U_T (of that
corner, temperature and I_SS: sizing/limits.py); stscl_from_cmos above V_SW (1 - 10 %) and 4 n U_T;
stscl_to_cmos Y within 10% of its rail; every sample settled.

Entries: the margin in mV of the smallest output swing over 4 n U_T (stscl_to_cmos: how far Y
stays inside its rail spec); FAIL: the point fails a check (its first failure is listed below and
in reports/not-yet-met.md), with its margin where there is one.

Inputs (sha256 of the extracted netlists, sizing.json, the Verilog models and the bench): `69737642e52b019c892a65c5f6fac54496840a2de4a22797af62bca18c8038c5`

## I_SS = 10 nA

794 of 1170 points pass.

4 n U_T (mV): tt -40 C 119.1, 27 C 147.1, 125 C 192.8; ss -40 C 105.9, 27 C 133.3, 125 C 176.7; ff -40 C 123.4, 27 C 151.9, 125 C 199.3; sf -40 C 112.4, 27 C 140.0, 125 C 184.6; fs -40 C 121.2, 27 C 149.4, 125 C 196.0

### 10 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +132 | +131 | +131 | +102 | +102 | +102 | +51 | +51 | +53 |
| stscl_buf_sfb1 | FAIL +11 | FAIL +86 | +100 | FAIL +67 | +70 | +77 | +39 | +38 | +39 |
| stscl_buf_sfb2 | FAIL -24 | FAIL +81 | +99 | FAIL +62 | FAIL +67 | +75 | +36 | +36 | +37 |
| stscl_buf_sfb4 | FAIL -61 | FAIL +74 | FAIL +97 | FAIL +55 | FAIL +64 | +73 | +32 | +32 | +35 |
| stscl_mux2 | +128 | +127 | +128 | +97 | +97 | +99 | +41 | +42 | +46 |
| stscl_xor2 | +128 | +127 | +128 | +97 | +97 | +99 | +41 | +42 | +46 |
| stscl_and2 | +128 | +127 | +128 | +97 | +97 | +99 | +42 | +43 | +46 |
| stscl_dlatch | +128 | +127 | +128 | +97 | +97 | +99 | +40 | +42 | +45 |
| stscl_dff | +128 | +127 | +128 | +97 | +97 | +99 | +40 | +42 | +45 |
| stscl_mux2_sfb1 | FAIL +9 | FAIL +86 | +100 | FAIL +67 | +70 | +77 | +26 | +34 | +39 |
| stscl_mux2_sfb2 | FAIL -26 | FAIL +81 | +99 | FAIL +62 | FAIL +67 | +75 | +26 | +34 | +37 |
| stscl_mux2_sfb4 | FAIL -62 | FAIL +74 | FAIL +97 | FAIL +55 | FAIL +64 | +73 | +26 | +31 | +34 |
| stscl_xor2_sfb1 | FAIL +9 | FAIL +86 | +100 | FAIL +67 | +70 | +77 | +26 | +34 | +39 |
| stscl_xor2_sfb2 | FAIL -26 | FAIL +81 | +99 | FAIL +62 | FAIL +67 | +75 | +26 | +34 | +37 |
| stscl_xor2_sfb4 | FAIL -62 | FAIL +74 | FAIL +97 | FAIL +55 | FAIL +64 | +73 | +26 | +31 | +34 |
| stscl_and2_sfb1 | FAIL +10 | FAIL +86 | +100 | FAIL +67 | +70 | +77 | +30 | +37 | +39 |
| stscl_and2_sfb2 | FAIL -25 | FAIL +81 | +99 | FAIL +62 | FAIL +67 | +75 | +30 | +34 | +37 |
| stscl_and2_sfb4 | FAIL -62 | FAIL +74 | FAIL +97 | FAIL +55 | FAIL +64 | +73 | +30 | +31 | +34 |
| stscl_dlatch_sfb1 | FAIL +10 | FAIL +86 | +100 | FAIL +67 | +70 | +77 | +30 | +38 | +39 |
| stscl_dlatch_sfb2 | FAIL -25 | FAIL +81 | +99 | FAIL +62 | FAIL +67 | +75 | +30 | +35 | +37 |
| stscl_dlatch_sfb4 | FAIL -61 | FAIL +74 | FAIL +97 | FAIL +55 | FAIL +64 | +73 | +30 | +31 | +35 |
| stscl_dff_sfb1 | FAIL +10 | FAIL +86 | +100 | FAIL +67 | +70 | +77 | +30 | +38 | +39 |
| stscl_dff_sfb2 | FAIL -26 | FAIL +81 | +99 | FAIL +62 | FAIL +67 | +75 | +31 | +35 | +37 |
| stscl_dff_sfb4 | FAIL -62 | FAIL +74 | FAIL +97 | FAIL +55 | FAIL +64 | +73 | +31 | +32 | +35 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +133 | +131 | +131 | +103 | +103 | +103 | +56 | +55 | +56 |

### 10 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | FAIL +157 | +146 | +145 | +121 | +118 | +118 | +72 | +72 | +73 |
| stscl_buf_sfb1 | FAIL -105 | FAIL -79 | FAIL +104 | FAIL -31 | FAIL +64 | +83 | +45 | +47 | +51 |
| stscl_buf_sfb2 | FAIL -105 | FAIL -91 | FAIL +102 | FAIL -69 | FAIL +54 | FAIL +81 | +41 | +43 | +48 |
| stscl_buf_sfb4 | FAIL -106 | FAIL -98 | FAIL +100 | FAIL -97 | FAIL +40 | FAIL +78 | FAIL +35 | FAIL +39 | +46 |
| stscl_mux2 | +153 | +142 | +143 | +116 | +113 | +115 | +64 | +65 | +67 |
| stscl_xor2 | FAIL +153 | +142 | +143 | +116 | +113 | +115 | +64 | +65 | +67 |
| stscl_and2 | +153 | +142 | +143 | +116 | +113 | +115 | +65 | +65 | +67 |
| stscl_dlatch | FAIL +153 | +142 | +143 | +116 | +114 | +115 | +64 | +65 | +67 |
| stscl_dff | +154 | +142 | +143 | +115 | +113 | +115 | +64 | +65 | +67 |
| stscl_mux2_sfb1 | FAIL -105 | FAIL -80 | FAIL +104 | FAIL -33 | FAIL +63 | +83 | +45 | +46 | +51 |
| stscl_mux2_sfb2 | FAIL -105 | FAIL -92 | FAIL +102 | FAIL -71 | FAIL +54 | FAIL +81 | +40 | +42 | +48 |
| stscl_mux2_sfb4 | FAIL -106 | FAIL -98 | FAIL +100 | FAIL -98 | FAIL +39 | FAIL +78 | FAIL +34 | FAIL +38 | +45 |
| stscl_xor2_sfb1 | FAIL -105 | FAIL -80 | FAIL +104 | FAIL -33 | FAIL +63 | +83 | +45 | +46 | +51 |
| stscl_xor2_sfb2 | FAIL -105 | FAIL -92 | FAIL +102 | FAIL -71 | FAIL +54 | FAIL +81 | +40 | +42 | +48 |
| stscl_xor2_sfb4 | FAIL -106 | FAIL -98 | FAIL +100 | FAIL -98 | FAIL +39 | FAIL +78 | FAIL +34 | FAIL +38 | +45 |
| stscl_and2_sfb1 | FAIL -105 | FAIL -80 | FAIL +104 | FAIL -32 | FAIL +63 | +83 | +45 | +46 | +51 |
| stscl_and2_sfb2 | FAIL -105 | FAIL -92 | FAIL +102 | FAIL -70 | FAIL +54 | FAIL +81 | +40 | +42 | +48 |
| stscl_and2_sfb4 | FAIL -106 | FAIL -98 | FAIL +100 | FAIL -98 | FAIL +40 | FAIL +78 | FAIL +34 | FAIL +38 | +45 |
| stscl_dlatch_sfb1 | FAIL -105 | FAIL -80 | FAIL +104 | FAIL -32 | FAIL +63 | +83 | +45 | +46 | +51 |
| stscl_dlatch_sfb2 | FAIL -105 | FAIL -92 | FAIL +102 | FAIL -70 | FAIL +54 | FAIL +81 | +40 | +43 | +48 |
| stscl_dlatch_sfb4 | FAIL -106 | FAIL -98 | FAIL +100 | FAIL -98 | FAIL +40 | FAIL +78 | FAIL +34 | FAIL +38 | +46 |
| stscl_dff_sfb1 | FAIL -105 | FAIL -80 | FAIL +104 | FAIL -33 | FAIL +63 | +83 | +45 | +46 | +51 |
| stscl_dff_sfb2 | FAIL -105 | FAIL -92 | FAIL +102 | FAIL -71 | FAIL +54 | FAIL +81 | +40 | +43 | +48 |
| stscl_dff_sfb4 | FAIL -106 | FAIL -98 | FAIL +100 | FAIL -98 | FAIL +39 | FAIL +78 | FAIL +34 | FAIL +38 | +46 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | FAIL +157 | +146 | +145 | +121 | +119 | +119 | +74 | +74 | +74 |

### 10 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +124 | +123 | +123 | +94 | +94 | +94 | +37 | +38 | +41 |
| stscl_buf_sfb1 | FAIL +92 | +95 | +101 | +74 | +74 | +77 | +15 | +24 | +34 |
| stscl_buf_sfb2 | FAIL +89 | FAIL +92 | +100 | +71 | +71 | +75 | +16 | +25 | +32 |
| stscl_buf_sfb4 | FAIL +85 | FAIL +90 | +98 | +68 | +69 | +73 | +17 | +25 | +30 |
| stscl_mux2 | +120 | +120 | +121 | +89 | +89 | +91 | +22 | +26 | +34 |
| stscl_xor2 | +120 | +120 | +121 | +89 | +89 | +91 | +22 | +26 | +34 |
| stscl_and2 | +120 | +120 | +121 | +89 | +89 | +91 | +26 | +29 | +34 |
| stscl_dlatch | +120 | +120 | +121 | +89 | +89 | +91 | +19 | +24 | +33 |
| stscl_dff | +120 | +120 | +121 | +89 | +89 | +91 | +19 | +24 | +33 |
| stscl_mux2_sfb1 | FAIL +92 | +94 | +101 | +73 | +74 | +77 | FAIL -12 | +2 | +33 |
| stscl_mux2_sfb2 | FAIL +89 | FAIL +92 | +100 | +70 | +71 | +75 | FAIL -11 | +3 | +31 |
| stscl_mux2_sfb4 | FAIL +84 | FAIL +90 | +98 | +67 | +68 | +73 | FAIL -11 | +3 | +29 |
| stscl_xor2_sfb1 | FAIL +92 | +94 | +101 | +73 | +74 | +77 | FAIL -12 | +2 | +33 |
| stscl_xor2_sfb2 | FAIL +89 | FAIL +92 | +100 | +70 | +71 | +75 | FAIL -11 | +3 | +31 |
| stscl_xor2_sfb4 | FAIL +84 | FAIL +90 | +98 | +67 | +68 | +73 | FAIL -11 | +3 | +29 |
| stscl_and2_sfb1 | FAIL +92 | +94 | +101 | +73 | +74 | +77 | FAIL -2 | +10 | +33 |
| stscl_and2_sfb2 | FAIL +89 | FAIL +92 | +100 | +70 | +71 | +75 | FAIL -1 | +11 | +31 |
| stscl_and2_sfb4 | FAIL +84 | FAIL +90 | +98 | +67 | +68 | +73 | FAIL -1 | +11 | +30 |
| stscl_dlatch_sfb1 | FAIL +92 | +94 | +101 | +73 | +74 | +77 | FAIL -8 | +7 | +33 |
| stscl_dlatch_sfb2 | FAIL +89 | FAIL +92 | +100 | +71 | +71 | +75 | FAIL -7 | +8 | +31 |
| stscl_dlatch_sfb4 | FAIL +84 | FAIL +90 | +98 | +68 | +68 | +73 | FAIL -6 | +8 | +30 |
| stscl_dff_sfb1 | FAIL +92 | +94 | +101 | +73 | +74 | +77 | FAIL -8 | +7 | +33 |
| stscl_dff_sfb2 | FAIL +88 | FAIL +92 | +100 | +71 | +71 | +75 | FAIL -7 | +7 | +31 |
| stscl_dff_sfb4 | FAIL +84 | FAIL +90 | +98 | +68 | +68 | +73 | FAIL -7 | +8 | +30 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +124 | +124 | +124 | +94 | +94 | +95 | +46 | +46 | +45 |

### 10 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +140 | +135 | +135 | +107 | +107 | +107 | +57 | +57 | +58 |
| stscl_buf_sfb1 | FAIL -100 | FAIL +51 | FAIL +100 | FAIL +50 | FAIL +68 | +78 | +38 | +39 | +41 |
| stscl_buf_sfb2 | FAIL -105 | FAIL +26 | FAIL +98 | FAIL +34 | FAIL +63 | FAIL +75 | +35 | +35 | +39 |
| stscl_buf_sfb4 | FAIL -108 | FAIL -6 | FAIL +96 | FAIL +12 | FAIL +59 | FAIL +73 | FAIL +31 | +32 | +37 |
| stscl_mux2 | +135 | +131 | +132 | +102 | +102 | +103 | +49 | +50 | +52 |
| stscl_xor2 | +135 | +131 | +132 | +102 | +102 | +103 | +49 | +50 | +52 |
| stscl_and2 | +135 | +131 | +132 | +102 | +102 | +103 | +49 | +50 | +52 |
| stscl_dlatch | +135 | +131 | +132 | +102 | +102 | +103 | +48 | +49 | +52 |
| stscl_dff | +135 | +131 | +132 | +102 | +102 | +103 | +48 | +49 | +52 |
| stscl_mux2_sfb1 | FAIL -100 | FAIL +50 | FAIL +100 | FAIL +49 | FAIL +67 | +77 | +37 | +38 | +41 |
| stscl_mux2_sfb2 | FAIL -105 | FAIL +25 | FAIL +98 | FAIL +33 | FAIL +63 | FAIL +75 | +34 | +35 | +39 |
| stscl_mux2_sfb4 | FAIL -108 | FAIL -8 | FAIL +96 | FAIL +11 | FAIL +58 | FAIL +73 | FAIL +30 | FAIL +31 | +36 |
| stscl_xor2_sfb1 | FAIL -100 | FAIL +50 | FAIL +100 | FAIL +49 | FAIL +67 | +77 | +37 | +38 | +41 |
| stscl_xor2_sfb2 | FAIL -105 | FAIL +25 | FAIL +98 | FAIL +33 | FAIL +63 | FAIL +75 | +34 | +35 | +39 |
| stscl_xor2_sfb4 | FAIL -108 | FAIL -8 | FAIL +96 | FAIL +11 | FAIL +58 | FAIL +73 | FAIL +30 | FAIL +31 | +36 |
| stscl_and2_sfb1 | FAIL -100 | FAIL +50 | FAIL +100 | FAIL +49 | FAIL +67 | +77 | +38 | +38 | +41 |
| stscl_and2_sfb2 | FAIL -105 | FAIL +26 | FAIL +98 | FAIL +34 | FAIL +63 | FAIL +75 | +34 | +35 | +39 |
| stscl_and2_sfb4 | FAIL -108 | FAIL -7 | FAIL +96 | FAIL +11 | FAIL +59 | FAIL +73 | FAIL +30 | FAIL +31 | +36 |
| stscl_dlatch_sfb1 | FAIL -100 | FAIL +50 | FAIL +100 | FAIL +50 | FAIL +67 | +78 | +38 | +38 | +41 |
| stscl_dlatch_sfb2 | FAIL -105 | FAIL +26 | FAIL +98 | FAIL +34 | FAIL +63 | FAIL +75 | +34 | +35 | +39 |
| stscl_dlatch_sfb4 | FAIL -108 | FAIL -7 | FAIL +96 | FAIL +11 | FAIL +59 | FAIL +73 | FAIL +30 | +31 | +36 |
| stscl_dff_sfb1 | FAIL -100 | FAIL +50 | FAIL +100 | FAIL +49 | FAIL +67 | +77 | +38 | +38 | +41 |
| stscl_dff_sfb2 | FAIL -105 | FAIL +25 | FAIL +98 | FAIL +33 | FAIL +63 | FAIL +75 | +34 | +35 | +39 |
| stscl_dff_sfb4 | FAIL -108 | FAIL -8 | FAIL +96 | FAIL +11 | FAIL +58 | FAIL +73 | FAIL +30 | +31 | +36 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +140 | +135 | +135 | +108 | +107 | +107 | +60 | +60 | +60 |

### 10 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +131 | +131 | +130 | +102 | +102 | +102 | +49 | +50 | +52 |
| stscl_buf_sfb1 | FAIL +83 | +95 | +104 | +75 | +76 | +81 | +31 | +39 | +42 |
| stscl_buf_sfb2 | FAIL +72 | FAIL +92 | +103 | +72 | +73 | +79 | +32 | +40 | +40 |
| stscl_buf_sfb4 | FAIL +57 | FAIL +90 | +101 | +68 | +70 | +77 | +32 | +37 | +38 |
| stscl_mux2 | +127 | +127 | +128 | +97 | +97 | +99 | +37 | +39 | +45 |
| stscl_xor2 | +127 | +127 | +128 | +97 | +97 | +99 | +37 | +39 | +45 |
| stscl_and2 | +127 | +127 | +128 | +97 | +97 | +99 | +40 | +41 | +45 |
| stscl_dlatch | +127 | +127 | +128 | +97 | +97 | +99 | +36 | +39 | +44 |
| stscl_dff | +127 | +127 | +128 | +97 | +97 | +99 | +36 | +39 | +44 |
| stscl_mux2_sfb1 | FAIL +82 | +95 | +104 | +75 | +76 | +81 | +10 | +22 | +41 |
| stscl_mux2_sfb2 | FAIL +72 | FAIL +92 | +103 | +72 | +73 | +79 | +11 | +22 | +39 |
| stscl_mux2_sfb4 | FAIL +56 | FAIL +89 | +101 | +68 | +70 | +77 | +11 | +22 | +37 |
| stscl_xor2_sfb1 | FAIL +82 | +95 | +104 | +75 | +76 | +81 | +10 | +22 | +41 |
| stscl_xor2_sfb2 | FAIL +72 | FAIL +92 | +103 | +72 | +73 | +79 | +11 | +22 | +39 |
| stscl_xor2_sfb4 | FAIL +56 | FAIL +89 | +101 | +68 | +70 | +77 | +11 | +22 | +37 |
| stscl_and2_sfb1 | FAIL +82 | +95 | +104 | +75 | +76 | +81 | +18 | +27 | +41 |
| stscl_and2_sfb2 | FAIL +72 | FAIL +92 | +103 | +72 | +73 | +79 | +18 | +28 | +39 |
| stscl_and2_sfb4 | FAIL +56 | FAIL +89 | +101 | +68 | +70 | +77 | +18 | +28 | +37 |
| stscl_dlatch_sfb1 | FAIL +82 | +95 | +104 | +75 | +76 | +81 | +16 | +27 | +41 |
| stscl_dlatch_sfb2 | FAIL +72 | FAIL +92 | +103 | +72 | +73 | +79 | +17 | +28 | +39 |
| stscl_dlatch_sfb4 | FAIL +56 | FAIL +89 | +101 | +68 | +70 | +77 | +17 | +28 | +37 |
| stscl_dff_sfb1 | FAIL +82 | +95 | +104 | +75 | +76 | +81 | +17 | +28 | +41 |
| stscl_dff_sfb2 | FAIL +71 | FAIL +92 | +103 | +72 | +73 | +79 | +18 | +29 | +39 |
| stscl_dff_sfb4 | FAIL +56 | FAIL +89 | +101 | +68 | +70 | +77 | +18 | +29 | +37 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +131 | +131 | +131 | +103 | +103 | +103 | +56 | +56 | +56 |

## I_SS = 1 nA

1212 of 1560 points pass.

4 n U_T (mV): tt -40 C 119.2, 27 C 148.1, 85 C 175.6, 125 C 197.3; ss -40 C 105.6, 27 C 133.8, 85 C 159.8, 125 C 179.4; ff -40 C 123.7, 27 C 153.2, 85 C 182.0, 125 C 205.6; sf -40 C 112.4, 27 C 140.9, 85 C 167.5, 125 C 188.1; fs -40 C 121.5, 27 C 150.7, 85 C 178.7, 125 C 201.2

### 1 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +127 | +127 | +127 | +96 | +96 | +96 | +63 | +63 | +65 | +29 | +32 | +37 |
| stscl_buf_sfb1 | +97 | +100 | +107 | +79 | +79 | +81 | +46 | +52 | +56 | FAIL -5 | +6 | +32 |
| stscl_buf_sfb2 | FAIL +94 | +98 | +106 | +76 | +77 | +80 | +47 | +53 | +54 | FAIL -3 | +8 | +31 |
| stscl_buf_sfb4 | FAIL +90 | FAIL +96 | +104 | +74 | +74 | +78 | +47 | +53 | +53 | FAIL -2 | +9 | +30 |
| stscl_mux2 | +124 | +124 | +125 | +92 | +92 | +93 | +55 | +57 | +60 | FAIL +11 | FAIL +18 | +30 |
| stscl_xor2 | +124 | +124 | +125 | +92 | +92 | +93 | +55 | +57 | +60 | FAIL +11 | FAIL +18 | +30 |
| stscl_and2 | +124 | +124 | +125 | +92 | +93 | +93 | +57 | +58 | +61 | FAIL +17 | +22 | +31 |
| stscl_dlatch | +124 | +124 | +125 | +92 | +92 | +93 | +54 | +56 | +60 | FAIL +4 | FAIL +13 | +29 |
| stscl_dff | +124 | +124 | +125 | +92 | +92 | +93 | +53 | +56 | +60 | FAIL +2 | FAIL +12 | +29 |
| stscl_mux2_sfb1 | +97 | +100 | +107 | +78 | +79 | +81 | +31 | +40 | +55 | FAIL -39 | FAIL -21 | +22 |
| stscl_mux2_sfb2 | FAIL +94 | +98 | +106 | +76 | +76 | +80 | +31 | +40 | +54 | FAIL -38 | FAIL -20 | +23 |
| stscl_mux2_sfb4 | FAIL +89 | FAIL +96 | +104 | +73 | +74 | +78 | +31 | +41 | +52 | FAIL -37 | FAIL -19 | +23 |
| stscl_xor2_sfb1 | +97 | +100 | +107 | +78 | +79 | +81 | +31 | +40 | +55 | FAIL -39 | FAIL -21 | +22 |
| stscl_xor2_sfb2 | FAIL +94 | +98 | +106 | +76 | +76 | +80 | +31 | +40 | +54 | FAIL -38 | FAIL -20 | +23 |
| stscl_xor2_sfb4 | FAIL +89 | FAIL +96 | +104 | +73 | +74 | +78 | +31 | +41 | +52 | FAIL -37 | FAIL -19 | +23 |
| stscl_and2_sfb1 | +97 | +100 | +107 | +79 | +79 | +81 | +37 | +44 | +55 | FAIL -25 | FAIL -10 | +25 |
| stscl_and2_sfb2 | FAIL +94 | +98 | +106 | +76 | +76 | +80 | +37 | +45 | +54 | FAIL -24 | FAIL -9 | +26 |
| stscl_and2_sfb4 | FAIL +90 | FAIL +96 | +104 | +73 | +74 | +78 | +37 | +45 | +53 | FAIL -23 | FAIL -9 | +26 |
| stscl_dlatch_sfb1 | +97 | +100 | +107 | +79 | +79 | +81 | +35 | +44 | +56 | FAIL -41 | FAIL -19 | +25 |
| stscl_dlatch_sfb2 | FAIL +94 | +98 | +106 | +76 | +76 | +80 | +35 | +44 | +54 | FAIL -40 | FAIL -18 | +26 |
| stscl_dlatch_sfb4 | FAIL +90 | FAIL +96 | +104 | +74 | +74 | +78 | +36 | +44 | +53 | FAIL -39 | FAIL -18 | +26 |
| stscl_dff_sfb1 | +97 | +100 | +107 | +79 | +79 | +81 | +35 | +44 | +56 | FAIL -45 | FAIL -22 | +25 |
| stscl_dff_sfb2 | FAIL +94 | +98 | +106 | +76 | +76 | +80 | +35 | +44 | +54 | FAIL -45 | FAIL -21 | +25 |
| stscl_dff_sfb4 | FAIL +89 | FAIL +96 | +104 | +74 | +74 | +78 | +35 | +44 | +53 | FAIL -44 | FAIL -20 | +26 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +58 | +69 | +115 |
| stscl_from_cmos | +128 | +127 | +127 | +97 | +97 | +97 | +67 | +67 | +67 | +41 | +41 | +41 |

### 1 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +145 | +143 | +143 | +114 | +113 | +113 | +84 | +84 | +85 | +59 | +60 | +61 |
| stscl_buf_sfb1 | FAIL -46 | FAIL +95 | +114 | FAIL +81 | +84 | +91 | +67 | +67 | +69 | +39 | +44 | +51 |
| stscl_buf_sfb2 | FAIL -74 | FAIL +87 | +113 | FAIL +76 | FAIL +81 | +89 | +64 | +64 | +67 | +40 | +45 | +49 |
| stscl_buf_sfb4 | FAIL -88 | FAIL +74 | +111 | FAIL +71 | FAIL +78 | +88 | +61 | +61 | +66 | +40 | +45 | +47 |
| stscl_mux2 | +142 | +140 | +141 | +109 | +110 | +111 | +79 | +80 | +81 | +52 | +53 | +56 |
| stscl_xor2 | +142 | +140 | +141 | +109 | +110 | +111 | +79 | +80 | +81 | +52 | +53 | +56 |
| stscl_and2 | +142 | +140 | +141 | +109 | +110 | +111 | +79 | +80 | +81 | +53 | +54 | +57 |
| stscl_dlatch | +142 | +140 | +141 | +109 | +110 | +111 | +79 | +80 | +81 | +51 | +53 | +56 |
| stscl_dff | +141 | +140 | +141 | +109 | +109 | +111 | +79 | +79 | +81 | +51 | +53 | +56 |
| stscl_mux2_sfb1 | FAIL -48 | FAIL +94 | +114 | FAIL +81 | +84 | +91 | +66 | +66 | +69 | +29 | +36 | +50 |
| stscl_mux2_sfb2 | FAIL -75 | FAIL +86 | +113 | FAIL +76 | FAIL +81 | +89 | +63 | +64 | +67 | +30 | +37 | +49 |
| stscl_mux2_sfb4 | FAIL -89 | FAIL +74 | +111 | FAIL +70 | FAIL +78 | +88 | +60 | +61 | +65 | +30 | +37 | +47 |
| stscl_xor2_sfb1 | FAIL -48 | FAIL +94 | +114 | FAIL +81 | +84 | +91 | +66 | +66 | +69 | +29 | +36 | +50 |
| stscl_xor2_sfb2 | FAIL -75 | FAIL +86 | +113 | FAIL +76 | FAIL +81 | +89 | +63 | +64 | +67 | +30 | +37 | +49 |
| stscl_xor2_sfb4 | FAIL -89 | FAIL +74 | +111 | FAIL +70 | FAIL +78 | +88 | +60 | +61 | +65 | +30 | +37 | +47 |
| stscl_and2_sfb1 | FAIL -47 | FAIL +94 | +114 | FAIL +81 | +84 | +91 | +66 | +66 | +69 | +32 | +38 | +50 |
| stscl_and2_sfb2 | FAIL -74 | FAIL +86 | +113 | FAIL +76 | FAIL +81 | +89 | +63 | +64 | +67 | +33 | +39 | +49 |
| stscl_and2_sfb4 | FAIL -89 | FAIL +74 | +111 | FAIL +70 | FAIL +78 | +88 | +60 | +61 | +65 | +33 | +39 | +47 |
| stscl_dlatch_sfb1 | FAIL -48 | FAIL +95 | +114 | FAIL +81 | +84 | +91 | +66 | +67 | +69 | +32 | +38 | +50 |
| stscl_dlatch_sfb2 | FAIL -74 | FAIL +86 | +113 | FAIL +76 | FAIL +81 | +89 | +63 | +64 | +67 | +32 | +39 | +49 |
| stscl_dlatch_sfb4 | FAIL -89 | FAIL +74 | +111 | FAIL +70 | FAIL +78 | +88 | +60 | +61 | +65 | +33 | +39 | +47 |
| stscl_dff_sfb1 | FAIL -48 | FAIL +94 | +114 | FAIL +81 | +84 | +91 | +66 | +67 | +69 | +32 | +38 | +50 |
| stscl_dff_sfb2 | FAIL -75 | FAIL +86 | +113 | FAIL +76 | FAIL +81 | +89 | +63 | +64 | +67 | +32 | +39 | +49 |
| stscl_dff_sfb4 | FAIL -89 | FAIL +74 | +111 | FAIL +70 | FAIL +78 | +88 | +60 | +61 | +65 | +32 | +39 | +47 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +145 | +143 | +143 | +114 | +114 | +114 | +85 | +85 | +86 | +62 | +63 | +63 |

### 1 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +120 | +120 | +120 | +86 | +87 | +87 | +46 | +49 | +53 | +13 | +18 | +26 |
| stscl_buf_sfb1 | +101 | +102 | +105 | +75 | +79 | +78 | +17 | +28 | +49 | FAIL -27 | FAIL -13 | +23 |
| stscl_buf_sfb2 | +100 | +100 | +104 | +75 | +77 | +77 | +18 | +29 | +48 | FAIL -24 | FAIL -10 | +22 |
| stscl_buf_sfb4 | +98 | +98 | +103 | +75 | +75 | +75 | +19 | +30 | +47 | FAIL -22 | FAIL -9 | +21 |
| stscl_mux2 | +117 | +117 | +118 | +82 | +83 | +85 | FAIL +31 | +37 | +48 | FAIL -10 | FAIL -1 | +17 |
| stscl_xor2 | +117 | +117 | +118 | +82 | +83 | +85 | FAIL +31 | +37 | +48 | FAIL -10 | FAIL -1 | +17 |
| stscl_and2 | +117 | +117 | +118 | +83 | +84 | +85 | +36 | +41 | +49 | FAIL -2 | FAIL +5 | +19 |
| stscl_dlatch | +117 | +117 | +118 | +82 | +83 | +85 | FAIL +26 | FAIL +33 | +47 | FAIL -23 | FAIL -10 | +15 |
| stscl_dff | +117 | +117 | +118 | +82 | +83 | +85 | FAIL +24 | FAIL +33 | +47 | FAIL -27 | FAIL -12 | +15 |
| stscl_mux2_sfb1 | +101 | +102 | +105 | +67 | +73 | +78 | FAIL -17 | +1 | +44 | FAIL -69 | FAIL -48 | +8 |
| stscl_mux2_sfb2 | +99 | +100 | +104 | +67 | +73 | +77 | FAIL -16 | +2 | +45 | FAIL -68 | FAIL -47 | +8 |
| stscl_mux2_sfb4 | +98 | +98 | +103 | +67 | +73 | +75 | FAIL -16 | +2 | +45 | FAIL -67 | FAIL -46 | +9 |
| stscl_xor2_sfb1 | +101 | +102 | +105 | +67 | +73 | +78 | FAIL -17 | +1 | +44 | FAIL -69 | FAIL -48 | +8 |
| stscl_xor2_sfb2 | +99 | +100 | +104 | +67 | +73 | +77 | FAIL -16 | +2 | +45 | FAIL -68 | FAIL -47 | +8 |
| stscl_xor2_sfb4 | +98 | +98 | +103 | +67 | +73 | +75 | FAIL -16 | +2 | +45 | FAIL -67 | FAIL -46 | +9 |
| stscl_and2_sfb1 | +101 | +102 | +105 | +70 | +75 | +78 | FAIL -3 | +12 | +47 | FAIL -52 | FAIL -34 | +12 |
| stscl_and2_sfb2 | +99 | +100 | +104 | +70 | +75 | +77 | FAIL -2 | +13 | +47 | FAIL -50 | FAIL -32 | +13 |
| stscl_and2_sfb4 | +98 | +98 | +103 | +70 | +75 | +75 | FAIL -1 | +14 | +46 | FAIL -49 | FAIL -32 | +14 |
| stscl_dlatch_sfb1 | +101 | +102 | +105 | +70 | +75 | +78 | FAIL -15 | +5 | +48 | FAIL -82 | FAIL -51 | +11 |
| stscl_dlatch_sfb2 | +99 | +100 | +104 | +70 | +75 | +77 | FAIL -14 | +6 | +47 | FAIL -81 | FAIL -50 | +12 |
| stscl_dlatch_sfb4 | +98 | +98 | +103 | +70 | +75 | +75 | FAIL -14 | +7 | +46 | FAIL -80 | FAIL -49 | +13 |
| stscl_dff_sfb1 | +101 | +102 | +105 | +69 | +75 | +78 | FAIL -19 | +3 | +47 | FAIL -94 | FAIL -58 | +10 |
| stscl_dff_sfb2 | +99 | +100 | +104 | +70 | +75 | +77 | FAIL -19 | +4 | +47 | FAIL -93 | FAIL -57 | +11 |
| stscl_dff_sfb4 | +98 | +98 | +103 | +70 | +75 | +75 | FAIL -18 | +4 | +46 | FAIL -93 | FAIL -56 | +12 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +49 | +61 | +96 | FAIL +57 | FAIL +63 | FAIL -1 |
| stscl_from_cmos | +120 | +120 | +120 | +88 | +88 | +88 | +57 | +57 | +56 | +32 | +31 | +31 |

### 1 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +133 | +132 | +132 | +101 | +101 | +101 | +69 | +69 | +70 | +30 | +32 | +39 |
| stscl_buf_sfb1 | FAIL +78 | FAIL +98 | +108 | +78 | +79 | +83 | +58 | +57 | +58 | FAIL +13 | FAIL +20 | +31 |
| stscl_buf_sfb2 | FAIL +63 | FAIL +95 | +107 | FAIL +75 | +76 | +82 | +55 | +55 | +57 | FAIL +14 | FAIL +21 | +29 |
| stscl_buf_sfb4 | FAIL +42 | FAIL +93 | +105 | FAIL +72 | FAIL +74 | +80 | +53 | +53 | +55 | FAIL +15 | FAIL +21 | FAIL +28 |
| stscl_mux2 | +129 | +129 | +130 | +97 | +98 | +99 | +64 | +64 | +67 | FAIL +21 | FAIL +25 | +34 |
| stscl_xor2 | +129 | +129 | +130 | +97 | +98 | +99 | +64 | +64 | +67 | FAIL +21 | FAIL +25 | +34 |
| stscl_and2 | +129 | +129 | +130 | +97 | +98 | +99 | +64 | +65 | +67 | FAIL +23 | FAIL +26 | +34 |
| stscl_dlatch | +129 | +129 | +130 | +97 | +98 | +99 | +63 | +64 | +66 | FAIL +17 | FAIL +21 | +32 |
| stscl_dff | +129 | +129 | +130 | +97 | +97 | +99 | +63 | +64 | +66 | FAIL +15 | FAIL +21 | +32 |
| stscl_mux2_sfb1 | FAIL +77 | FAIL +98 | +108 | +78 | +79 | +83 | +52 | +57 | +58 | FAIL -1 | FAIL +8 | +30 |
| stscl_mux2_sfb2 | FAIL +62 | FAIL +95 | +107 | FAIL +75 | +76 | +82 | +52 | +55 | +57 | FAIL -0 | FAIL +9 | +29 |
| stscl_mux2_sfb4 | FAIL +41 | FAIL +92 | +105 | FAIL +72 | FAIL +74 | +80 | +52 | +52 | +55 | FAIL +0 | FAIL +9 | FAIL +27 |
| stscl_xor2_sfb1 | FAIL +77 | FAIL +98 | +108 | +78 | +79 | +83 | +52 | +57 | +58 | FAIL -1 | FAIL +8 | +30 |
| stscl_xor2_sfb2 | FAIL +62 | FAIL +95 | +107 | FAIL +75 | +76 | +82 | +52 | +55 | +57 | FAIL -0 | FAIL +9 | +29 |
| stscl_xor2_sfb4 | FAIL +41 | FAIL +92 | +105 | FAIL +72 | FAIL +74 | +80 | +52 | +52 | +55 | FAIL +0 | FAIL +9 | FAIL +27 |
| stscl_and2_sfb1 | FAIL +78 | FAIL +98 | +108 | +78 | +79 | +83 | +54 | +57 | +58 | FAIL +4 | FAIL +12 | +30 |
| stscl_and2_sfb2 | FAIL +63 | FAIL +95 | +107 | FAIL +75 | +76 | +82 | +55 | +55 | +57 | FAIL +5 | FAIL +13 | +29 |
| stscl_and2_sfb4 | FAIL +41 | FAIL +92 | +105 | FAIL +72 | FAIL +74 | +80 | +52 | +52 | +55 | FAIL +6 | FAIL +13 | FAIL +27 |
| stscl_dlatch_sfb1 | FAIL +78 | FAIL +98 | +108 | +78 | +79 | +83 | +54 | +57 | +58 | FAIL -1 | FAIL +9 | +30 |
| stscl_dlatch_sfb2 | FAIL +63 | FAIL +95 | +107 | FAIL +75 | +76 | +82 | +55 | +55 | +57 | FAIL +1 | FAIL +10 | +29 |
| stscl_dlatch_sfb4 | FAIL +41 | FAIL +92 | +105 | FAIL +72 | FAIL +74 | +80 | +52 | +52 | +55 | FAIL +1 | FAIL +11 | FAIL +27 |
| stscl_dff_sfb1 | FAIL +77 | FAIL +98 | +108 | +78 | +79 | +83 | +54 | +57 | +58 | FAIL -4 | FAIL +7 | +30 |
| stscl_dff_sfb2 | FAIL +62 | FAIL +95 | +107 | FAIL +75 | +76 | +82 | +54 | +55 | +57 | FAIL -3 | FAIL +8 | +29 |
| stscl_dff_sfb4 | FAIL +40 | FAIL +92 | +105 | FAIL +72 | FAIL +74 | +80 | +52 | +52 | +55 | FAIL -2 | FAIL +8 | FAIL +27 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +40 | +39 | FAIL -266 |
| stscl_from_cmos | +133 | +132 | +132 | +102 | +102 | +102 | +71 | +71 | +72 | +34 | +36 | +41 |

### 1 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +127 | +127 | +127 | +95 | +95 | +96 | +60 | +61 | +64 | +26 | +30 | +38 |
| stscl_buf_sfb1 | +103 | +104 | +110 | +84 | +83 | +83 | +34 | +43 | +57 | FAIL -20 | FAIL -5 | +31 |
| stscl_buf_sfb2 | +101 | +103 | +108 | +81 | +81 | +82 | +35 | +44 | +56 | FAIL -18 | FAIL -3 | +32 |
| stscl_buf_sfb4 | +99 | +101 | +107 | +79 | +79 | +81 | +36 | +44 | +55 | FAIL -17 | FAIL -2 | +32 |
| stscl_mux2 | +124 | +124 | +125 | +91 | +92 | +93 | +47 | +51 | +59 | FAIL -1 | FAIL +10 | +29 |
| stscl_xor2 | +124 | +124 | +125 | +91 | +92 | +93 | +47 | +51 | +59 | FAIL -1 | FAIL +10 | +29 |
| stscl_and2 | +124 | +124 | +125 | +92 | +92 | +93 | +51 | +54 | +59 | FAIL +9 | +17 | +31 |
| stscl_dlatch | +124 | +124 | +125 | +91 | +92 | +93 | +45 | +50 | +59 | FAIL -10 | FAIL +4 | +28 |
| stscl_dff | +124 | +124 | +125 | +91 | +92 | +93 | +45 | +50 | +59 | FAIL -11 | FAIL +4 | +28 |
| stscl_mux2_sfb1 | +103 | +104 | +110 | +79 | +83 | +83 | +7 | +22 | +57 | FAIL -68 | FAIL -44 | +16 |
| stscl_mux2_sfb2 | +101 | +103 | +108 | +79 | +81 | +82 | +8 | +23 | +56 | FAIL -68 | FAIL -43 | +17 |
| stscl_mux2_sfb4 | +99 | +101 | +107 | +79 | +79 | +81 | +8 | +23 | +54 | FAIL -67 | FAIL -43 | +17 |
| stscl_xor2_sfb1 | +103 | +104 | +110 | +79 | +83 | +83 | +7 | +22 | +57 | FAIL -68 | FAIL -44 | +16 |
| stscl_xor2_sfb2 | +101 | +103 | +108 | +79 | +81 | +82 | +8 | +23 | +56 | FAIL -68 | FAIL -43 | +17 |
| stscl_xor2_sfb4 | +99 | +101 | +107 | +79 | +79 | +81 | +8 | +23 | +54 | FAIL -67 | FAIL -43 | +17 |
| stscl_and2_sfb1 | +103 | +104 | +110 | +81 | +83 | +83 | +18 | +30 | +57 | FAIL -49 | FAIL -29 | +21 |
| stscl_and2_sfb2 | +101 | +103 | +108 | +81 | +81 | +82 | +19 | +31 | +56 | FAIL -48 | FAIL -27 | +22 |
| stscl_and2_sfb4 | +99 | +101 | +107 | +79 | +79 | +81 | +19 | +31 | +54 | FAIL -48 | FAIL -27 | +22 |
| stscl_dlatch_sfb1 | +103 | +104 | +110 | +81 | +83 | +83 | +13 | +28 | +57 | FAIL -84 | FAIL -46 | +20 |
| stscl_dlatch_sfb2 | +101 | +103 | +108 | +81 | +81 | +82 | +13 | +28 | +56 | FAIL -83 | FAIL -45 | +21 |
| stscl_dlatch_sfb4 | +99 | +101 | +107 | +79 | +79 | +81 | +14 | +29 | +54 | FAIL -83 | FAIL -45 | +22 |
| stscl_dff_sfb1 | +103 | +104 | +110 | +81 | +83 | +83 | +13 | +28 | +57 | FAIL -88 | FAIL -48 | +20 |
| stscl_dff_sfb2 | +101 | +103 | +108 | +81 | +81 | +82 | +13 | +28 | +56 | FAIL -88 | FAIL -47 | +21 |
| stscl_dff_sfb4 | +99 | +101 | +107 | +79 | +79 | +81 | +14 | +29 | +54 | FAIL -88 | FAIL -46 | +22 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +1 | +60 | +118 |
| stscl_from_cmos | +127 | +127 | +127 | +96 | +96 | +96 | +68 | +67 | +66 | +47 | +46 | +43 |

Highest temperature at which every cell passes at every supply (and at every lower grid
temperature), at 1 nA: tt none, ss none, ff 27 C, sf none, fs 85 C.

## Lowest margin per cell

| cell | 10 nA: lowest (mV) | at | 1 nA: lowest (mV) | at |
|---|---|---|---|---|
| stscl_buf | +37 | ff 125 C 0.6 V | +13 | ff 125 C 0.6 V |
| stscl_buf_sfb1 | -105 | ss -40 C 0.6 V | -46 | ss -40 C 0.6 V |
| stscl_buf_sfb2 | -105 | ss -40 C 0.6 V | -74 | ss -40 C 0.6 V |
| stscl_buf_sfb4 | -108 | sf -40 C 0.6 V | -88 | ss -40 C 0.6 V |
| stscl_mux2 | +22 | ff 125 C 0.6 V | -10 | ff 125 C 0.6 V |
| stscl_xor2 | +22 | ff 125 C 0.6 V | -10 | ff 125 C 0.6 V |
| stscl_and2 | +26 | ff 125 C 0.6 V | -2 | ff 125 C 0.6 V |
| stscl_dlatch | +19 | ff 125 C 0.6 V | -23 | ff 125 C 0.6 V |
| stscl_dff | +19 | ff 125 C 0.6 V | -27 | ff 125 C 0.6 V |
| stscl_mux2_sfb1 | -105 | ss -40 C 0.6 V | -69 | ff 125 C 0.6 V |
| stscl_mux2_sfb2 | -105 | ss -40 C 0.6 V | -75 | ss -40 C 0.6 V |
| stscl_mux2_sfb4 | -108 | sf -40 C 0.6 V | -89 | ss -40 C 0.6 V |
| stscl_xor2_sfb1 | -105 | ss -40 C 0.6 V | -69 | ff 125 C 0.6 V |
| stscl_xor2_sfb2 | -105 | ss -40 C 0.6 V | -75 | ss -40 C 0.6 V |
| stscl_xor2_sfb4 | -108 | sf -40 C 0.6 V | -89 | ss -40 C 0.6 V |
| stscl_and2_sfb1 | -105 | ss -40 C 0.6 V | -52 | ff 125 C 0.6 V |
| stscl_and2_sfb2 | -105 | ss -40 C 0.6 V | -74 | ss -40 C 0.6 V |
| stscl_and2_sfb4 | -108 | sf -40 C 0.6 V | -89 | ss -40 C 0.6 V |
| stscl_dlatch_sfb1 | -105 | ss -40 C 0.6 V | -84 | fs 125 C 0.6 V |
| stscl_dlatch_sfb2 | -105 | ss -40 C 0.6 V | -83 | fs 125 C 0.6 V |
| stscl_dlatch_sfb4 | -108 | sf -40 C 0.6 V | -89 | ss -40 C 0.6 V |
| stscl_dff_sfb1 | -105 | ss -40 C 0.6 V | -94 | ff 125 C 0.6 V |
| stscl_dff_sfb2 | -105 | sf -40 C 0.6 V | -93 | ff 125 C 0.6 V |
| stscl_dff_sfb4 | -108 | sf -40 C 0.6 V | -93 | ff 125 C 0.6 V |
| stscl_to_cmos | +60 | ff 125 C 0.6 V | -266 | sf 125 C 1.2 V |
| stscl_from_cmos | +45 | ff 125 C 1.2 V | +31 | ff 125 C 0.7 V |

## Failed points (724)

- pvt stscl_buf 10 nA ss -40 C 0.6 V: swing (1 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 264.1 mV outside V_SW 240 mV +-10%
- pvt stscl_buf_sfb1 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb1 10 nA tt -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 205.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb1 10 nA tt 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.2 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_buf_sfb1 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb1 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 26.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb1 10 nA ss -40 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 210.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb1 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 103.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb1 10 nA ss 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 196.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb1 10 nA ff -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_buf_sfb1 10 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 12.7 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 10 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 163.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 10 nA sf -40 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 212.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 10 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 190.0 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb1 10 nA sf 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb1 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 203.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf_sfb2 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 95.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb2 10 nA tt -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 200.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb2 10 nA tt 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 209.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_buf_sfb2 10 nA tt 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_buf_sfb2 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb2 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 14.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb2 10 nA ss -40 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb2 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 64.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb2 10 nA ss 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 187.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb2 10 nA ss 27 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb2 10 nA ff -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 212.0 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_buf_sfb2 10 nA ff -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_buf_sfb2 10 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 7.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 10 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 139.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 10 nA sf -40 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 10 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 174.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb2 10 nA sf 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 203.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb2 10 nA sf 27 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb2 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 193.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf_sfb2 10 nA fs -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 213.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf_sfb4 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 59.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb4 10 nA tt -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 193.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb4 10 nA tt -40 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb4 10 nA tt 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 202.5 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_buf_sfb4 10 nA tt 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_buf_sfb4 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb4 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb4 10 nA ss -40 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 206.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb4 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb4 10 nA ss 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 173.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb4 10 nA ss 27 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb4 10 nA ss 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_buf_sfb4 10 nA ss 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_buf_sfb4 10 nA ff -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_buf_sfb4 10 nA ff -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 213.3 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_buf_sfb4 10 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 4.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 10 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 106.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 10 nA sf -40 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.6 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 10 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 152.1 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb4 10 nA sf 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 198.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb4 10 nA sf 27 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 213.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb4 10 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_buf_sfb4 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 178.1 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf_sfb4 10 nA fs -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2 10 nA ss -40 C 0.6 V: settled (1 failed checks); e.g. vector 2 (A=1 B=0): Z not settled (265.1 -> 259.7 mV over the last quarter)
- pvt stscl_dlatch 10 nA ss -40 C 0.6 V: settled (1 failed checks); e.g. vector 15 (rising edge: Q = 1): Q not settled (265.3 -> 260.2 mV over the last quarter)
- pvt stscl_mux2_sfb1 10 nA tt -40 C 0.6 V: swing, settled (10 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb1 10 nA tt -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 205.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb1 10 nA tt 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.2 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_mux2_sfb1 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb1 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 26.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb1 10 nA ss -40 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb1 10 nA ss 27 C 0.6 V: swing, settled (10 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 103.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb1 10 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 196.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb1 10 nA ff -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 199.2 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb1 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 12.7 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 10 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 163.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 10 nA sf -40 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 212.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 189.9 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb1 10 nA sf 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb1 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 203.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb2 10 nA tt -40 C 0.6 V: swing, settled (11 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 95.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb2 10 nA tt -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 200.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb2 10 nA tt 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 209.0 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_mux2_sfb2 10 nA tt 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_mux2_sfb2 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb2 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 14.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb2 10 nA ss -40 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb2 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 64.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb2 10 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 187.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb2 10 nA ss 27 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb2 10 nA ff -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 212.0 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_mux2_sfb2 10 nA ff -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 188.2 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb2 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 7.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 10 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 139.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 10 nA sf -40 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 174.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb2 10 nA sf 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 203.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb2 10 nA sf 27 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb2 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 193.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb2 10 nA fs -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 213.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb4 10 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 59.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb4 10 nA tt -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 193.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb4 10 nA tt -40 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb4 10 nA tt 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_mux2_sfb4 10 nA tt 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_mux2_sfb4 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb4 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb4 10 nA ss -40 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 206.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb4 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb4 10 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 173.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb4 10 nA ss 27 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb4 10 nA ss 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_mux2_sfb4 10 nA ss 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_mux2_sfb4 10 nA ff -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_mux2_sfb4 10 nA ff -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 213.3 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 188.5 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb4 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 4.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 10 nA sf -40 C 0.7 V: swing, settled (9 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 106.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 10 nA sf -40 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 208.6 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 152.1 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb4 10 nA sf 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 198.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb4 10 nA sf 27 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 213.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb4 10 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_mux2_sfb4 10 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): the stscl_buf Z drives: swing: 215.8 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_mux2_sfb4 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 178.1 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb4 10 nA fs -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb1 10 nA tt -40 C 0.6 V: swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.3 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb1 10 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 205.1 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb1 10 nA tt 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_xor2_sfb1 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb1 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 26.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb1 10 nA ss -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb1 10 nA ss 27 C 0.6 V: swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 102.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb1 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 196.8 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb1 10 nA ff -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 187.4 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb1 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 12.7 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 163.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 10 nA sf -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 189.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb1 10 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb1 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 203.8 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb2 10 nA tt -40 C 0.6 V: swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 95.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb2 10 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 200.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb2 10 nA tt 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.9 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_xor2_sfb2 10 nA tt 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.3 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_xor2_sfb2 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb2 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb2 10 nA ss -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb2 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 64.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb2 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 187.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb2 10 nA ss 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb2 10 nA ff -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.0 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_xor2_sfb2 10 nA ff -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.6 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 188.2 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb2 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 7.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 138.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 10 nA sf -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 174.0 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb2 10 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 203.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb2 10 nA sf 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb2 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 193.2 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb2 10 nA fs -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb4 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 58.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb4 10 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 193.3 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb4 10 nA tt -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb4 10 nA tt 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.2 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_xor2_sfb4 10 nA tt 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_xor2_sfb4 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb4 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb4 10 nA ss -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 206.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb4 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb4 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 173.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb4 10 nA ss 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb4 10 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_xor2_sfb4 10 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_xor2_sfb4 10 nA ff -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.8 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_xor2_sfb4 10 nA ff -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.3 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 188.5 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb4 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 10 nA sf -40 C 0.7 V: swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 106.7 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 10 nA sf -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.6 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 151.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb4 10 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 198.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb4 10 nA sf 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb4 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.3 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_xor2_sfb4 10 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.8 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_xor2_sfb4 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.0 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb4 10 nA fs -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb1 10 nA tt -40 C 0.6 V: swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb1 10 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 205.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb1 10 nA tt 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.3 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_and2_sfb1 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb1 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 26.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb1 10 nA ss -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb1 10 nA ss 27 C 0.6 V: swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 103.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb1 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 197.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb1 10 nA ff -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_and2_sfb1 10 nA ff 125 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 197.3 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb1 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 12.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 163.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 10 nA sf -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.1 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb1 10 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb1 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 203.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb2 10 nA tt -40 C 0.6 V: swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 96.1 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb2 10 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 200.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb2 10 nA tt 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 209.2 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_and2_sfb2 10 nA tt 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.5 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_and2_sfb2 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb2 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb2 10 nA ss -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb2 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 64.8 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb2 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 187.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb2 10 nA ss 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb2 10 nA ff -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.0 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_and2_sfb2 10 nA ff -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_and2_sfb2 10 nA ff 125 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 198.3 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb2 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 7.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 139.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 10 nA sf -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 174.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb2 10 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 203.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb2 10 nA sf 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb2 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 193.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb2 10 nA fs -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb4 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 59.1 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb4 10 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 193.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb4 10 nA tt -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb4 10 nA tt 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.6 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_and2_sfb4 10 nA tt 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_and2_sfb4 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb4 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb4 10 nA ss -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 206.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb4 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb4 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 173.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb4 10 nA ss 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb4 10 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.8 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_and2_sfb4 10 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_and2_sfb4 10 nA ff -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_and2_sfb4 10 nA ff -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.3 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_and2_sfb4 10 nA ff 125 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 198.7 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb4 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 107.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 10 nA sf -40 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.6 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 152.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb4 10 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 198.8 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb4 10 nA sf 27 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb4 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_and2_sfb4 10 nA sf 125 C 0.7 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): the stscl_buf Z drives: swing: 215.9 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_and2_sfb4 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb4 10 nA fs -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb1 10 nA tt -40 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb1 10 nA tt -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 205.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb1 10 nA tt 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.2 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 26.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb1 10 nA ss -40 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb1 10 nA ss 27 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 103.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb1 10 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 196.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb1 10 nA ff -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 191.8 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 12.7 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 163.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 10 nA sf -40 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 212.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 189.9 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb1 10 nA sf 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb1 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 203.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb2 10 nA tt -40 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 95.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb2 10 nA tt -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 200.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb2 10 nA tt 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 209.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dlatch_sfb2 10 nA tt 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 14.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb2 10 nA ss -40 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 64.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 187.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb2 10 nA ss 27 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb2 10 nA ff -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 212.0 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dlatch_sfb2 10 nA ff -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 192.7 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 7.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.7 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 139.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 10 nA sf -40 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 174.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb2 10 nA sf 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 203.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb2 10 nA sf 27 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb2 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 193.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb2 10 nA fs -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 213.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb4 10 nA tt -40 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 59.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb4 10 nA tt -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 193.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb4 10 nA tt -40 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb4 10 nA tt 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 202.5 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dlatch_sfb4 10 nA tt 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb4 10 nA ss -40 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 206.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 173.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb4 10 nA ss 27 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb4 10 nA ss 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_dlatch_sfb4 10 nA ss 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_dlatch_sfb4 10 nA ff -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dlatch_sfb4 10 nA ff -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 213.3 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 193.0 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 4.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.7 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 106.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 10 nA sf -40 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 208.6 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 152.1 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb4 10 nA sf 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 198.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb4 10 nA sf 27 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 213.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb4 10 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.3 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_dlatch_sfb4 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 178.1 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb4 10 nA fs -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb1 10 nA tt -40 C 0.6 V: swing, settled (22 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 129.5 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb1 10 nA tt -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 205.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb1 10 nA tt 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.2 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dff_sfb1 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb1 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 26.7 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb1 10 nA ss -40 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb1 10 nA ss 27 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 103.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb1 10 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 196.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb1 10 nA ff -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.4 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dff_sfb1 10 nA ff 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 191.1 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb1 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 12.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 10 nA sf -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 163.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 10 nA sf -40 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 212.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 190.0 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb1 10 nA sf 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb1 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 203.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb2 10 nA tt -40 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 95.8 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb2 10 nA tt -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 200.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb2 10 nA tt 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 209.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dff_sfb2 10 nA tt 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.4 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dff_sfb2 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb2 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 14.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb2 10 nA ss -40 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb2 10 nA ss 27 C 0.6 V: swing, settled (22 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 63.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb2 10 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 187.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb2 10 nA ss 27 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb2 10 nA ff -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 212.0 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dff_sfb2 10 nA ff -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dff_sfb2 10 nA ff 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 192.0 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb2 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 7.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 10 nA sf -40 C 0.7 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 139.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 10 nA sf -40 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 174.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb2 10 nA sf 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 203.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb2 10 nA sf 27 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb2 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 193.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb2 10 nA fs -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 213.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb4 10 nA tt -40 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 59.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb4 10 nA tt -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 193.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb4 10 nA tt -40 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb4 10 nA tt 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 202.5 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dff_sfb4 10 nA tt 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 147.1 mV
- pvt stscl_dff_sfb4 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb4 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb4 10 nA ss -40 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 206.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb4 10 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 36.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb4 10 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 173.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb4 10 nA ss 27 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb4 10 nA ss 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 211.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_dff_sfb4 10 nA ss 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.5 mV outside V_SW 240 mV +-10% or below 4nU_T 176.7 mV
- pvt stscl_dff_sfb4 10 nA ff -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dff_sfb4 10 nA ff -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 213.3 mV outside V_SW 240 mV +-10% or below 4nU_T 123.4 mV
- pvt stscl_dff_sfb4 10 nA ff 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 192.3 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb4 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 4.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 10 nA sf -40 C 0.7 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 106.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 10 nA sf -40 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 208.6 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 152.1 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb4 10 nA sf 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 198.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb4 10 nA sf 27 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 213.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb4 10 nA sf 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.2 mV outside V_SW 240 mV +-10% or below 4nU_T 184.6 mV
- pvt stscl_dff_sfb4 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 178.1 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb4 10 nA fs -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_from_cmos 10 nA ss -40 C 0.6 V: settled (1 failed checks); e.g. vector 1 (A=1): Z not settled (268.5 -> 263.1 mV over the last quarter)
- pvt stscl_buf_sfb1 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 192.6 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb1 1 nA ss -40 C 0.6 V: swing, settled (3 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 61.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb1 1 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 200.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb1 1 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.8 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 179.1 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 192.7 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 190.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 1 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.6 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 213.6 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 181.0 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 196.1 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb2 1 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 213.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_buf_sfb2 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 194.6 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb2 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 32.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb2 1 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 192.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb2 1 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_buf_sfb2 1 nA ss 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 182.0 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 195.3 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 175.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 1 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 1 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 212.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 183.1 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 198.1 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb4 1 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_buf_sfb4 1 nA tt -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_buf_sfb4 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 195.6 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb4 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 17.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb4 1 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 180.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb4 1 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 204.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_buf_sfb4 1 nA ss 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 183.5 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 196.6 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 154.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 1 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 205.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 1 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 212.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_buf_sfb4 1 nA sf 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 210.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 215.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 184.2 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 199.1 mV below 4nU_T 201.2 mV
- pvt stscl_mux2 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 208.2 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 214.9 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 212.6 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 206.9 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 213.9 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 213.9 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 212.7 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 213.2 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 211.1 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 208.2 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 214.9 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 212.6 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 195.6 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 204.4 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 209.1 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 212.7 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 200.7 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 211.1 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA tt 125 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 214.4 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.6 V: swing (3 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 207.6 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 214.3 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 213.1 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.7 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 214.0 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 214.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 215.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 210.3 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 207.8 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 215.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 201.7 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 210.7 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 212.3 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 4 (falling edge: hold 1): swing: |Q - Q_N| = 214.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 210.8 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 205.4 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 210.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 209.3 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 85 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 214.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 85 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 214.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 192.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 204.7 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 208.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 213.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 0.6 V: swing (26 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 205.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 214.2 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 174.2 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 188.9 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb1 1 nA ss -40 C 0.6 V: swing, settled (11 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 61.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb1 1 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 200.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb1 1 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.8 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 179.7 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 155.5 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 173.2 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 190.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 1 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.6 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 186.9 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 212.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 153.7 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 174.3 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 213.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 175.5 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 190.1 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb2 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 32.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb2 1 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 192.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb2 1 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_mux2_sfb2 1 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 180.8 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 157.3 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 174.9 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 175.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 1 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 1 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.6 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 188.0 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 154.8 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 175.5 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 208.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_mux2_sfb4 1 nA tt -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 176.2 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 190.7 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb4 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 17.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb4 1 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 180.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb4 1 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 204.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_mux2_sfb4 1 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 181.4 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 158.1 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 175.8 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 154.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 1 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 205.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 1 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 212.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_mux2_sfb4 1 nA sf 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 207.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 209.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 155.3 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 176.1 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 158.8 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 176.5 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb1 1 nA ss -40 C 0.6 V: swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 61.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb1 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 200.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb1 1 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 165.1 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 136.9 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.5 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 1 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 186.9 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 132.7 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.0 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 159.7 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.5 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb2 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 32.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb2 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 192.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb2 1 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_xor2_sfb2 1 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 165.8 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 138.0 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 158.8 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 175.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 1 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 1 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 188.0 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 133.4 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.9 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_xor2_sfb4 1 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 160.2 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 178.0 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb4 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 17.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb4 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 179.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb4 1 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_xor2_sfb4 1 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 166.2 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 138.6 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 159.4 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 154.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 1 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 1 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_xor2_sfb4 1 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 205.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 133.7 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 158.3 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 194.4 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 191.7 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb1 1 nA ss -40 C 0.6 V: swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 61.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb1 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 200.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb1 1 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_and2_sfb1 1 nA ff 85 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 179.0 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 181.0 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 194.7 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 1 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.6 V: swing (5 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 183.0 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 198.1 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb2 1 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 213.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 196.6 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 193.0 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb2 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 32.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb2 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 192.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb2 1 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_and2_sfb2 1 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_and2_sfb2 1 nA ff 85 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 180.1 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 184.1 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 197.3 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 175.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 1 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 1 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.8 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 185.2 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 200.2 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb4 1 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_and2_sfb4 1 nA tt -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.6 V: swing (3 failed checks); e.g. vector 1 (A=0 B=1): swing: |Z - Z_N| = 195.6 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 193.6 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb4 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 17.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb4 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 180.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb4 1 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_and2_sfb4 1 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_and2_sfb4 1 nA ff 85 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 180.7 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 185.6 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 198.7 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 154.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 1 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 205.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 1 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 212.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_and2_sfb4 1 nA sf 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.6 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 216.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 186.3 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.7 V: swing (3 failed checks); e.g. vector 1 (A=0 B=1): swing: |Z - Z_N| = 199.1 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 181.0 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 195.1 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb1 1 nA ss -40 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 61.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb1 1 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 200.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb1 1 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.8 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 166.9 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 162.0 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 180.2 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb1 1 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 190.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 1 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.6 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 187.5 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 213.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 164.1 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 184.1 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb2 1 nA tt -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 213.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 182.6 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 196.5 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.6 V: swing, settled (20 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 32.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 192.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb2 1 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dlatch_sfb2 1 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 167.7 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 164.0 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 182.2 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb2 1 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 175.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 1 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 1 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 209.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 165.5 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 185.6 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb4 1 nA tt -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 208.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_dlatch_sfb4 1 nA tt -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 183.4 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 197.3 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 17.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 180.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb4 1 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 204.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dlatch_sfb4 1 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 168.2 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 165.0 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 183.2 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb4 1 nA sf -40 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 154.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 1 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 205.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 1 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 212.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_dlatch_sfb4 1 nA sf 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 209.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 166.2 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 186.4 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.6 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 173.3 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 190.1 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb1 1 nA ss -40 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 61.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb1 1 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 200.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb1 1 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.8 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dff_sfb1 1 nA ff 85 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 180.8 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 146.4 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 169.5 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb1 1 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 190.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 1 nA sf -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.6 V: swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 184.1 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 212.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 155.8 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 179.3 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb2 1 nA tt -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 213.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.6 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 174.6 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 191.4 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb2 1 nA ss -40 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 32.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb2 1 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 192.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb2 1 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dff_sfb2 1 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dff_sfb2 1 nA ff 85 C 0.6 V: swing (14 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 182.0 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 147.8 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.7 V: swing (26 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 171.1 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb2 1 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 175.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 1 nA sf -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 1 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.6 V: swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 185.1 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.6 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 157.0 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 180.6 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb4 1 nA tt -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 208.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_dff_sfb4 1 nA tt -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.2 mV
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.6 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 175.3 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 192.0 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb4 1 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 17.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb4 1 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 180.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb4 1 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 204.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dff_sfb4 1 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 212.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.8 mV
- pvt stscl_dff_sfb4 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 179.4 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 148.5 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.7 V: swing (26 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 171.9 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb4 1 nA sf -40 C 0.6 V: swing, settled (22 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 154.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 1 nA sf -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 205.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 1 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 212.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_dff_sfb4 1 nA sf 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.9 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.6 V: swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 185.7 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 208.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 215.6 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.6 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 157.5 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 181.3 mV below 4nU_T 201.2 mV
- pvt stscl_to_cmos 1 nA ff 125 C 0.6 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +596.9 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 125 C 0.7 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +693.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 125 C 1.2 V: function, swing (2 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1079.3 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA sf 125 C 1.2 V: function, swing (2 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +813.8 mV) but the Verilog model gives 0

2006 of 2730 points pass; 480 s on 8 ngspice workers (1.4 worker-seconds per point).
