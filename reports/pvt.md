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

Inputs (sha256 of the extracted netlists, sizing.json, the Verilog models and the bench): `41e8dbfaa4f059f18b80900dfb52822946439b341f7f2352ee126b9758d7e42d`

## I_SS = 10 nA

982 of 1170 points pass.

4 n U_T (mV): tt -40 C 119.1, 27 C 147.1, 125 C 192.8; ss -40 C 105.9, 27 C 133.3, 125 C 176.7; ff -40 C 123.4, 27 C 151.9, 125 C 199.3; sf -40 C 112.4, 27 C 140.0, 125 C 184.6; fs -40 C 121.2, 27 C 149.4, 125 C 196.0

### 10 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +128 | +128 | +128 | +99 | +99 | +99 | +48 | +48 | +49 |
| stscl_buf_sfb1 | FAIL -36 | +108 | +124 | +85 | +92 | +96 | +47 | +47 | +48 |
| stscl_buf_sfb2 | FAIL -59 | +104 | +124 | +82 | +92 | +96 | +46 | +47 | +48 |
| stscl_buf_sfb4 | FAIL -72 | +100 | +123 | +79 | +91 | +96 | +46 | +47 | +48 |
| stscl_mux2 | +127 | +127 | +127 | +97 | +97 | +98 | +40 | +41 | +44 |
| stscl_xor2 | +127 | +127 | +127 | +97 | +97 | +98 | +40 | +41 | +44 |
| stscl_and2 | +127 | +127 | +127 | +97 | +97 | +98 | +41 | +42 | +44 |
| stscl_dlatch | +127 | +127 | +127 | +97 | +97 | +98 | +39 | +40 | +44 |
| stscl_dff | +126 | +127 | +127 | +97 | +97 | +98 | +39 | +40 | +44 |
| stscl_mux2_sfb1 | FAIL -38 | +108 | +124 | +85 | +92 | +96 | +31 | +38 | +48 |
| stscl_mux2_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +32 | +38 | +48 |
| stscl_mux2_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +32 | +39 | +48 |
| stscl_xor2_sfb1 | FAIL -38 | +108 | +124 | +85 | +92 | +96 | +31 | +38 | +48 |
| stscl_xor2_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +32 | +38 | +48 |
| stscl_xor2_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +32 | +39 | +48 |
| stscl_and2_sfb1 | FAIL -37 | +108 | +124 | +85 | +92 | +96 | +36 | +42 | +48 |
| stscl_and2_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +37 | +42 | +48 |
| stscl_and2_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +37 | +43 | +48 |
| stscl_dlatch_sfb1 | FAIL -37 | +108 | +124 | +85 | +92 | +96 | +36 | +43 | +48 |
| stscl_dlatch_sfb2 | FAIL -59 | +104 | +124 | +81 | +92 | +96 | +37 | +43 | +48 |
| stscl_dlatch_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +37 | +43 | +48 |
| stscl_dff_sfb1 | FAIL -38 | +108 | +124 | +85 | +92 | +96 | +37 | +43 | +48 |
| stscl_dff_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +37 | +43 | +48 |
| stscl_dff_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +37 | +43 | +48 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +128 | +128 | +128 | +100 | +100 | +100 | +53 | +52 | +52 |

### 10 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +144 | +143 | +143 | +116 | +116 | +116 | +69 | +69 | +69 |
| stscl_buf_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -67 | +86 | +111 | +62 | +64 | +67 |
| stscl_buf_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -86 | FAIL +78 | +111 | +60 | +64 | +67 |
| stscl_buf_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -97 | FAIL +71 | +111 | +59 | +63 | +67 |
| stscl_mux2 | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +65 | +66 |
| stscl_xor2 | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +65 | +66 |
| stscl_and2 | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +65 | +66 |
| stscl_dlatch | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +65 | +66 |
| stscl_dff | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +65 | +66 |
| stscl_mux2_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -69 | +86 | +111 | +61 | +64 | +67 |
| stscl_mux2_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -87 | FAIL +77 | +111 | +60 | +64 | +67 |
| stscl_mux2_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_xor2_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -69 | +86 | +111 | +61 | +64 | +67 |
| stscl_xor2_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -88 | FAIL +77 | +111 | +60 | +64 | +67 |
| stscl_xor2_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_and2_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -68 | +86 | +111 | +61 | +64 | +67 |
| stscl_and2_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -87 | FAIL +78 | +111 | +60 | +64 | +67 |
| stscl_and2_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_dlatch_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -68 | +86 | +111 | +61 | +64 | +67 |
| stscl_dlatch_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -87 | FAIL +78 | +111 | +60 | +64 | +67 |
| stscl_dlatch_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -97 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_dff_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -68 | +86 | +111 | +61 | +64 | +67 |
| stscl_dff_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -87 | FAIL +77 | +111 | +60 | +64 | +67 |
| stscl_dff_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +144 | +143 | +143 | +116 | +116 | +116 | +71 | +71 | +71 |

### 10 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +121 | +121 | +121 | +91 | +91 | +91 | +32 | +34 | +37 |
| stscl_buf_sfb1 | +109 | +115 | +118 | +87 | +87 | +89 | +15 | +23 | +37 |
| stscl_buf_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | +16 | +24 | +37 |
| stscl_buf_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | +16 | +24 | +37 |
| stscl_mux2 | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +16 | +20 | +30 |
| stscl_xor2 | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +16 | +20 | +30 |
| stscl_and2 | +120 | +120 | +120 | +89 | +89 | +90 | +21 | +24 | +31 |
| stscl_dlatch | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +11 | +17 | +28 |
| stscl_dff | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +10 | FAIL +16 | +28 |
| stscl_mux2_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -20 | FAIL -6 | +31 |
| stscl_mux2_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -5 | +31 |
| stscl_mux2_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -5 | +32 |
| stscl_xor2_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -20 | FAIL -6 | +31 |
| stscl_xor2_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -5 | +31 |
| stscl_xor2_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -5 | +32 |
| stscl_and2_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -6 | +5 | +35 |
| stscl_and2_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -6 | +6 | +35 |
| stscl_and2_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -6 | +6 | +36 |
| stscl_dlatch_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -17 | FAIL -1 | +36 |
| stscl_dlatch_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -16 | FAIL -1 | +36 |
| stscl_dlatch_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -16 | FAIL -0 | +36 |
| stscl_dff_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -3 | +35 |
| stscl_dff_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -2 | +36 |
| stscl_dff_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -2 | +36 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +121 | +121 | +121 | +92 | +92 | +92 | +44 | +43 | +41 |

### 10 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +133 | +133 | +133 | +104 | +104 | +104 | +54 | +55 | +55 |
| stscl_buf_sfb1 | FAIL -107 | FAIL +39 | +128 | FAIL +51 | +94 | +101 | +51 | +52 | +54 |
| stscl_buf_sfb2 | FAIL -108 | FAIL +18 | +128 | FAIL +37 | +93 | +101 | +50 | +51 | +53 |
| stscl_buf_sfb4 | FAIL -109 | FAIL +2 | +128 | FAIL +25 | +91 | +100 | +50 | +51 | +53 |
| stscl_mux2 | +132 | +132 | +132 | +103 | +103 | +103 | +49 | +50 | +51 |
| stscl_xor2 | +132 | +132 | +132 | +103 | +103 | +103 | +49 | +50 | +51 |
| stscl_and2 | +132 | +132 | +132 | +103 | +103 | +103 | +50 | +50 | +51 |
| stscl_dlatch | +132 | +132 | +132 | +103 | +103 | +103 | +49 | +49 | +51 |
| stscl_dff | +132 | +132 | +132 | +102 | +103 | +103 | +48 | +49 | +51 |
| stscl_mux2_sfb1 | FAIL -107 | FAIL +37 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +53 |
| stscl_mux2_sfb2 | FAIL -108 | FAIL +17 | +128 | FAIL +36 | +93 | +101 | +49 | +51 | +53 |
| stscl_mux2_sfb4 | FAIL -109 | FAIL +0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_xor2_sfb1 | FAIL -107 | FAIL +37 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +53 |
| stscl_xor2_sfb2 | FAIL -108 | FAIL +17 | +128 | FAIL +36 | +93 | +101 | +49 | +51 | +53 |
| stscl_xor2_sfb4 | FAIL -109 | FAIL +0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_and2_sfb1 | FAIL -107 | FAIL +38 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +53 |
| stscl_and2_sfb2 | FAIL -108 | FAIL +17 | +128 | FAIL +36 | +93 | +101 | +50 | +51 | +53 |
| stscl_and2_sfb4 | FAIL -109 | FAIL +0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_dlatch_sfb1 | FAIL -107 | FAIL +38 | +128 | FAIL +51 | +94 | +101 | +50 | +51 | +54 |
| stscl_dlatch_sfb2 | FAIL -108 | FAIL +17 | +128 | FAIL +36 | +93 | +101 | +50 | +51 | +53 |
| stscl_dlatch_sfb4 | FAIL -109 | FAIL +1 | +128 | FAIL +25 | +91 | +100 | +49 | +51 | +53 |
| stscl_dff_sfb1 | FAIL -107 | FAIL +37 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +54 |
| stscl_dff_sfb2 | FAIL -108 | FAIL +16 | +128 | FAIL +36 | +93 | +101 | +50 | +51 | +53 |
| stscl_dff_sfb4 | FAIL -109 | FAIL -0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +133 | +133 | +133 | +105 | +105 | +105 | +57 | +57 | +57 |

### 10 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +127 | +127 | +127 | +98 | +98 | +98 | +45 | +46 | +47 |
| stscl_buf_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +36 | +42 | +48 |
| stscl_buf_sfb2 | FAIL +70 | +118 | +123 | +91 | +93 | +96 | +37 | +43 | +48 |
| stscl_buf_sfb4 | FAIL +60 | +117 | +123 | +90 | +93 | +96 | +37 | +43 | +48 |
| stscl_mux2 | +126 | +126 | +126 | +96 | +96 | +97 | +33 | +36 | +42 |
| stscl_xor2 | +126 | +126 | +126 | +96 | +96 | +97 | +33 | +36 | +42 |
| stscl_and2 | +126 | +126 | +126 | +96 | +96 | +97 | +37 | +39 | +42 |
| stscl_dlatch | +126 | +126 | +126 | +96 | +96 | +97 | +32 | +35 | +41 |
| stscl_dff | +126 | +126 | +126 | +96 | +96 | +97 | +32 | +35 | +41 |
| stscl_mux2_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +11 | +21 | +47 |
| stscl_mux2_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +11 | +22 | +47 |
| stscl_mux2_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +11 | +22 | +47 |
| stscl_xor2_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +11 | +21 | +47 |
| stscl_xor2_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +11 | +22 | +47 |
| stscl_xor2_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +11 | +22 | +47 |
| stscl_and2_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +20 | +29 | +47 |
| stscl_and2_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +21 | +29 | +47 |
| stscl_and2_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +21 | +29 | +47 |
| stscl_dlatch_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +17 | +28 | +47 |
| stscl_dlatch_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +18 | +28 | +47 |
| stscl_dlatch_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +18 | +28 | +47 |
| stscl_dff_sfb1 | FAIL +80 | +118 | +123 | +91 | +93 | +96 | +18 | +28 | +47 |
| stscl_dff_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +18 | +29 | +47 |
| stscl_dff_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +19 | +29 | +47 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +127 | +127 | +127 | +99 | +99 | +99 | +54 | +53 | +51 |

## I_SS = 1 nA

1197 of 1560 points pass.

4 n U_T (mV): tt -40 C 119.2, 27 C 148.1, 85 C 175.6, 125 C 197.3; ss -40 C 105.6, 27 C 133.8, 85 C 159.8, 125 C 179.4; ff -40 C 123.7, 27 C 153.2, 85 C 182.0, 125 C 205.6; sf -40 C 112.4, 27 C 140.9, 85 C 167.5, 125 C 188.1; fs -40 C 121.5, 27 C 150.7, 85 C 178.7, 125 C 201.2

### 1 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +125 | +125 | +125 | +94 | +94 | +94 | +60 | +61 | +62 | +21 | +24 | +30 |
| stscl_buf_sfb1 | +115 | +120 | +122 | +90 | +91 | +92 | +52 | +57 | +62 | FAIL -10 | +0 | +25 |
| stscl_buf_sfb2 | +113 | +119 | +122 | +90 | +91 | +92 | +52 | +57 | +62 | FAIL -9 | +1 | +26 |
| stscl_buf_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +52 | +57 | +62 | FAIL -8 | +2 | +26 |
| stscl_mux2 | +124 | +124 | +124 | +92 | +92 | +93 | +52 | +54 | +59 | FAIL -0 | FAIL +7 | +22 |
| stscl_xor2 | +124 | +124 | +124 | +92 | +92 | +93 | +52 | +54 | +59 | FAIL -0 | FAIL +7 | +22 |
| stscl_and2 | +124 | +124 | +124 | +92 | +92 | +93 | +55 | +56 | +59 | FAIL +8 | FAIL +13 | +24 |
| stscl_dlatch | +124 | +124 | +124 | +92 | +92 | +93 | +51 | +53 | +58 | FAIL -12 | FAIL -1 | +19 |
| stscl_dff | +124 | +124 | +124 | +92 | +92 | +92 | +51 | +53 | +58 | FAIL -16 | FAIL -4 | +19 |
| stscl_mux2_sfb1 | +115 | +119 | +122 | +90 | +91 | +92 | +32 | +41 | +62 | FAIL -53 | FAIL -35 | +11 |
| stscl_mux2_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +32 | +41 | +61 | FAIL -52 | FAIL -34 | +11 |
| stscl_mux2_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +32 | +42 | +61 | FAIL -52 | FAIL -34 | +12 |
| stscl_xor2_sfb1 | +115 | +119 | +122 | +90 | +91 | +92 | +32 | +41 | +62 | FAIL -53 | FAIL -35 | +11 |
| stscl_xor2_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +32 | +41 | +61 | FAIL -52 | FAIL -35 | +11 |
| stscl_xor2_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +32 | +42 | +61 | FAIL -52 | FAIL -34 | +12 |
| stscl_and2_sfb1 | +115 | +120 | +122 | +90 | +91 | +92 | +40 | +47 | +62 | FAIL -36 | FAIL -21 | +15 |
| stscl_and2_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +40 | +47 | +62 | FAIL -35 | FAIL -20 | +16 |
| stscl_and2_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +40 | +48 | +61 | FAIL -35 | FAIL -20 | +16 |
| stscl_dlatch_sfb1 | +115 | +120 | +122 | +90 | +91 | +92 | +37 | +46 | +62 | FAIL -66 | FAIL -39 | +13 |
| stscl_dlatch_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +38 | +46 | +62 | FAIL -66 | FAIL -39 | +14 |
| stscl_dlatch_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +38 | +46 | +61 | FAIL -66 | FAIL -39 | +14 |
| stscl_dff_sfb1 | +115 | +119 | +122 | +90 | +91 | +92 | +37 | +46 | +62 | FAIL -82 | FAIL -48 | +12 |
| stscl_dff_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +37 | +46 | +62 | FAIL -81 | FAIL -47 | +12 |
| stscl_dff_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +37 | +46 | +61 | FAIL -81 | FAIL -47 | +13 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | FAIL +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +125 | +125 | +125 | +95 | +95 | +94 | +65 | +65 | +64 | +37 | +36 | +34 |

### 1 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +141 | +141 | +141 | +111 | +111 | +111 | +82 | +82 | +82 | +56 | +57 | +58 |
| stscl_buf_sfb1 | FAIL -71 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +45 | +48 | +57 |
| stscl_buf_sfb2 | FAIL -82 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +46 | +49 | +57 |
| stscl_buf_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +46 | +49 | +56 |
| stscl_mux2 | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +80 | +80 | +50 | +52 | +54 |
| stscl_xor2 | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +80 | +80 | +50 | +52 | +54 |
| stscl_and2 | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +80 | +80 | +52 | +53 | +55 |
| stscl_dlatch | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +79 | +80 | +49 | +51 | +54 |
| stscl_dff | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +79 | +80 | +49 | +51 | +54 |
| stscl_mux2_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +34 | +39 | +53 |
| stscl_mux2_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +34 | +40 | +53 |
| stscl_mux2_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +35 | +40 | +53 |
| stscl_xor2_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +34 | +39 | +53 |
| stscl_xor2_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +34 | +40 | +53 |
| stscl_xor2_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +35 | +40 | +53 |
| stscl_and2_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +38 | +42 | +53 |
| stscl_and2_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +38 | +43 | +54 |
| stscl_and2_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +38 | +43 | +54 |
| stscl_dlatch_sfb1 | FAIL -71 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +37 | +42 | +54 |
| stscl_dlatch_sfb2 | FAIL -82 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +37 | +42 | +55 |
| stscl_dlatch_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +38 | +43 | +55 |
| stscl_dff_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +36 | +42 | +54 |
| stscl_dff_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +37 | +42 | +54 |
| stscl_dff_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +37 | +42 | +55 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +141 | +141 | +141 | +111 | +111 | +111 | +83 | +83 | +83 | +60 | +60 | +60 |

### 1 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +118 | +118 | +118 | +85 | +85 | +85 | +38 | +41 | +46 | FAIL -24 | FAIL -20 | FAIL -10 |
| stscl_buf_sfb1 | +113 | +114 | +116 | +82 | +84 | +85 | +6 | +19 | +48 | FAIL -54 | FAIL -43 | FAIL -12 |
| stscl_buf_sfb2 | +113 | +114 | +116 | +82 | +84 | +84 | +7 | +19 | +48 | FAIL -51 | FAIL -40 | FAIL -12 |
| stscl_buf_sfb4 | +113 | +114 | +116 | +82 | +84 | +84 | +8 | +20 | +47 | FAIL -49 | FAIL -39 | FAIL -11 |
| stscl_mux2 | +117 | +117 | +117 | +81 | +82 | +84 | FAIL +17 | FAIL +24 | +40 | FAIL -47 | FAIL -39 | FAIL -19 |
| stscl_xor2 | +117 | +117 | +117 | +81 | +82 | +84 | FAIL +17 | FAIL +24 | +40 | FAIL -47 | FAIL -39 | FAIL -19 |
| stscl_and2 | +117 | +117 | +117 | +82 | +83 | +84 | FAIL +25 | FAIL +30 | +41 | FAIL -38 | FAIL -32 | FAIL -17 |
| stscl_dlatch | +117 | +117 | +117 | +80 | +82 | +84 | FAIL +7 | FAIL +17 | +38 | FAIL -94 | FAIL -74 | FAIL -31 |
| stscl_dff | +117 | +117 | +117 | +80 | +81 | +84 | FAIL +2 | FAIL +14 | +37 | FAIL -120 | FAIL -91 | FAIL -35 |
| stscl_mux2_sfb1 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -41 | FAIL -21 | +32 | FAIL -93 | FAIL -77 | FAIL -28 |
| stscl_mux2_sfb2 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -41 | FAIL -21 | +33 | FAIL -91 | FAIL -76 | FAIL -28 |
| stscl_mux2_sfb4 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -41 | FAIL -21 | +33 | FAIL -90 | FAIL -75 | FAIL -27 |
| stscl_xor2_sfb1 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -41 | FAIL -21 | +32 | FAIL -93 | FAIL -77 | FAIL -28 |
| stscl_xor2_sfb2 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -41 | FAIL -21 | +33 | FAIL -91 | FAIL -76 | FAIL -28 |
| stscl_xor2_sfb4 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -41 | FAIL -21 | +33 | FAIL -90 | FAIL -75 | FAIL -27 |
| stscl_and2_sfb1 | +112 | +113 | +116 | +75 | +80 | +84 | FAIL -22 | FAIL -5 | +38 | FAIL -77 | FAIL -64 | FAIL -22 |
| stscl_and2_sfb2 | +112 | +113 | +116 | +76 | +80 | +84 | FAIL -22 | FAIL -5 | +38 | FAIL -76 | FAIL -62 | FAIL -21 |
| stscl_and2_sfb4 | +112 | +114 | +116 | +76 | +80 | +84 | FAIL -22 | FAIL -4 | +39 | FAIL -75 | FAIL -61 | FAIL -21 |
| stscl_dlatch_sfb1 | +112 | +113 | +116 | +75 | +80 | +85 | FAIL -50 | FAIL -22 | +36 | FAIL -163 | FAIL -110 | FAIL -33 |
| stscl_dlatch_sfb2 | +112 | +114 | +116 | +75 | +80 | +84 | FAIL -50 | FAIL -22 | +37 | FAIL -163 | FAIL -109 | FAIL -32 |
| stscl_dlatch_sfb4 | +112 | +114 | +116 | +75 | +80 | +84 | FAIL -50 | FAIL -22 | +37 | FAIL -162 | FAIL -109 | FAIL -31 |
| stscl_dff_sfb1 | +112 | +113 | +116 | +75 | +80 | +85 | FAIL -67 | FAIL -32 | +35 | FAIL -166 | FAIL -126 | FAIL -44 |
| stscl_dff_sfb2 | +112 | +113 | +116 | +75 | +80 | +84 | FAIL -67 | FAIL -32 | +35 | FAIL -166 | FAIL -126 | FAIL -44 |
| stscl_dff_sfb4 | +112 | +113 | +116 | +75 | +80 | +84 | FAIL -67 | FAIL -32 | +35 | FAIL -166 | FAIL -126 | FAIL -43 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | FAIL +60 | FAIL +70 | FAIL +120 | FAIL +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +118 | +118 | +118 | +87 | +87 | +86 | +55 | +53 | +50 | FAIL -5 | FAIL -5 | FAIL -5 |

### 1 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +130 | +130 | +130 | +99 | +100 | +100 | +67 | +67 | +68 | FAIL +21 | FAIL +22 | FAIL +25 |
| stscl_buf_sfb1 | FAIL +79 | +123 | +127 | +94 | +95 | +97 | +65 | +65 | +66 | FAIL +14 | FAIL +18 | FAIL +23 |
| stscl_buf_sfb2 | FAIL +66 | +122 | +127 | +94 | +95 | +97 | +65 | +65 | +66 | FAIL +15 | FAIL +19 | FAIL +23 |
| stscl_buf_sfb4 | FAIL +55 | +121 | +127 | +93 | +95 | +97 | +65 | +65 | +66 | FAIL +15 | FAIL +19 | FAIL +23 |
| stscl_mux2 | +129 | +130 | +130 | +98 | +98 | +99 | +63 | +64 | +65 | FAIL +13 | FAIL +16 | FAIL +21 |
| stscl_xor2 | +129 | +130 | +130 | +98 | +98 | +99 | +63 | +64 | +65 | FAIL +13 | FAIL +16 | FAIL +21 |
| stscl_and2 | +129 | +130 | +130 | +98 | +98 | +99 | +64 | +64 | +65 | FAIL +15 | FAIL +17 | FAIL +21 |
| stscl_dlatch | +129 | +130 | +130 | +98 | +98 | +99 | +62 | +63 | +65 | FAIL +7 | FAIL +11 | FAIL +18 |
| stscl_dff | +129 | +129 | +130 | +98 | +98 | +98 | +62 | +63 | +65 | FAIL +5 | FAIL +9 | FAIL +18 |
| stscl_mux2_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +59 | +63 | +66 | FAIL -1 | FAIL +6 | FAIL +23 |
| stscl_mux2_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +59 | +64 | +66 | FAIL -1 | FAIL +7 | FAIL +23 |
| stscl_mux2_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +60 | +64 | +66 | FAIL -0 | FAIL +7 | FAIL +23 |
| stscl_xor2_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +59 | +63 | +66 | FAIL -1 | FAIL +6 | FAIL +23 |
| stscl_xor2_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +59 | +64 | +66 | FAIL -1 | FAIL +7 | FAIL +23 |
| stscl_xor2_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +60 | +64 | +66 | FAIL -0 | FAIL +7 | FAIL +23 |
| stscl_and2_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +62 | +65 | +66 | FAIL +4 | FAIL +10 | FAIL +23 |
| stscl_and2_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +62 | +65 | +66 | FAIL +5 | FAIL +11 | FAIL +23 |
| stscl_and2_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +62 | +65 | +66 | FAIL +5 | FAIL +11 | FAIL +23 |
| stscl_dlatch_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +62 | +65 | +66 | FAIL -2 | FAIL +6 | FAIL +23 |
| stscl_dlatch_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +62 | +65 | +66 | FAIL -1 | FAIL +7 | FAIL +23 |
| stscl_dlatch_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +62 | +65 | +66 | FAIL -1 | FAIL +7 | FAIL +23 |
| stscl_dff_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +61 | +65 | +66 | FAIL -7 | FAIL +2 | FAIL +23 |
| stscl_dff_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +62 | +65 | +66 | FAIL -7 | FAIL +3 | FAIL +23 |
| stscl_dff_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +62 | +65 | +66 | FAIL -6 | FAIL +3 | FAIL +23 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +130 | +130 | +130 | +100 | +100 | +100 | +69 | +69 | +69 | FAIL +25 | FAIL +26 | FAIL +27 |

### 1 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +124 | +124 | +124 | +92 | +93 | +93 | +56 | +58 | +60 | FAIL +10 | +17 | +30 |
| stscl_buf_sfb1 | +118 | +119 | +122 | +91 | +91 | +92 | +34 | +43 | +61 | FAIL -49 | FAIL -29 | +16 |
| stscl_buf_sfb2 | +118 | +119 | +122 | +90 | +91 | +91 | +34 | +43 | +61 | FAIL -48 | FAIL -28 | +17 |
| stscl_buf_sfb4 | +118 | +119 | +122 | +90 | +90 | +91 | +35 | +44 | +61 | FAIL -48 | FAIL -28 | +17 |
| stscl_mux2 | +123 | +123 | +123 | +90 | +90 | +91 | +41 | +46 | +56 | FAIL -31 | FAIL -15 | +17 |
| stscl_xor2 | +123 | +123 | +123 | +90 | +90 | +91 | +41 | +46 | +56 | FAIL -31 | FAIL -15 | +17 |
| stscl_and2 | +123 | +123 | +123 | +90 | +91 | +91 | +46 | +50 | +57 | FAIL -15 | FAIL -3 | +21 |
| stscl_dlatch | +123 | +123 | +123 | +90 | +90 | +91 | +38 | +44 | +55 | FAIL -59 | FAIL -33 | FAIL +13 |
| stscl_dff | +123 | +123 | +123 | +90 | +90 | +91 | +38 | +44 | +55 | FAIL -66 | FAIL -37 | FAIL +13 |
| stscl_mux2_sfb1 | +117 | +118 | +122 | +86 | +89 | +92 | FAIL -2 | +14 | +53 | FAIL -110 | FAIL -86 | FAIL -10 |
| stscl_mux2_sfb2 | +117 | +118 | +122 | +86 | +89 | +91 | FAIL -2 | +14 | +53 | FAIL -109 | FAIL -86 | FAIL -9 |
| stscl_mux2_sfb4 | +117 | +118 | +122 | +86 | +89 | +91 | FAIL -2 | +14 | +54 | FAIL -109 | FAIL -86 | FAIL -9 |
| stscl_xor2_sfb1 | +117 | +118 | +122 | +86 | +89 | +92 | FAIL -2 | +14 | +53 | FAIL -110 | FAIL -86 | FAIL -10 |
| stscl_xor2_sfb2 | +117 | +118 | +122 | +86 | +89 | +91 | FAIL -2 | +14 | +53 | FAIL -109 | FAIL -86 | FAIL -9 |
| stscl_xor2_sfb4 | +117 | +118 | +122 | +86 | +89 | +91 | FAIL -2 | +14 | +54 | FAIL -109 | FAIL -86 | FAIL -9 |
| stscl_and2_sfb1 | +117 | +118 | +122 | +88 | +90 | +92 | +13 | +26 | +57 | FAIL -88 | FAIL -65 | FAIL -0 |
| stscl_and2_sfb2 | +117 | +118 | +122 | +88 | +90 | +91 | +13 | +26 | +57 | FAIL -88 | FAIL -65 | +0 |
| stscl_and2_sfb4 | +117 | +118 | +122 | +88 | +90 | +91 | +13 | +26 | +57 | FAIL -88 | FAIL -64 | +1 |
| stscl_dlatch_sfb1 | +117 | +118 | +122 | +88 | +91 | +92 | +3 | +20 | +57 | FAIL -96 | FAIL -192 | FAIL -7 |
| stscl_dlatch_sfb2 | +117 | +118 | +122 | +88 | +90 | +91 | +3 | +20 | +57 | FAIL -95 | FAIL -190 | FAIL -6 |
| stscl_dlatch_sfb4 | +117 | +118 | +122 | +88 | +90 | +91 | +3 | +21 | +58 | FAIL -95 | FAIL -188 | FAIL -6 |
| stscl_dff_sfb1 | +117 | +118 | +122 | +88 | +91 | +92 | +1 | +19 | +57 | FAIL -116 | FAIL -85 | FAIL -9 |
| stscl_dff_sfb2 | +117 | +118 | +122 | +88 | +90 | +91 | +1 | +20 | +57 | FAIL -116 | FAIL -86 | FAIL -8 |
| stscl_dff_sfb4 | +117 | +118 | +122 | +88 | +90 | +91 | +1 | +20 | +58 | FAIL -116 | FAIL -87 | FAIL -8 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | FAIL +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +124 | +124 | +124 | +94 | +94 | +93 | +67 | +66 | +63 | +47 | +45 | +38 |

Highest temperature at which every cell passes at every supply (and at every lower grid
temperature), at 1 nA: tt 85 C, ss none, ff 27 C, sf none, fs 27 C.

## Lowest margin per cell

| cell | 10 nA: lowest (mV) | at | 1 nA: lowest (mV) | at |
|---|---|---|---|---|
| stscl_buf | +32 | ff 125 C 0.6 V | -24 | ff 125 C 0.6 V |
| stscl_buf_sfb1 | -107 | sf -40 C 0.6 V | -71 | ss -40 C 0.6 V |
| stscl_buf_sfb2 | -108 | sf -40 C 0.6 V | -82 | ss -40 C 0.6 V |
| stscl_buf_sfb4 | -109 | sf -40 C 0.6 V | -88 | ss -40 C 0.6 V |
| stscl_mux2 | +16 | ff 125 C 0.6 V | -47 | ff 125 C 0.6 V |
| stscl_xor2 | +16 | ff 125 C 0.6 V | -47 | ff 125 C 0.6 V |
| stscl_and2 | +21 | ff 125 C 0.6 V | -38 | ff 125 C 0.6 V |
| stscl_dlatch | +11 | ff 125 C 0.6 V | -94 | ff 125 C 0.6 V |
| stscl_dff | +10 | ff 125 C 0.6 V | -120 | ff 125 C 0.6 V |
| stscl_mux2_sfb1 | -107 | sf -40 C 0.6 V | -110 | fs 125 C 0.6 V |
| stscl_mux2_sfb2 | -108 | sf -40 C 0.6 V | -109 | fs 125 C 0.6 V |
| stscl_mux2_sfb4 | -109 | sf -40 C 0.6 V | -109 | fs 125 C 0.6 V |
| stscl_xor2_sfb1 | -107 | sf -40 C 0.6 V | -110 | fs 125 C 0.6 V |
| stscl_xor2_sfb2 | -108 | sf -40 C 0.6 V | -109 | fs 125 C 0.6 V |
| stscl_xor2_sfb4 | -109 | sf -40 C 0.6 V | -109 | fs 125 C 0.6 V |
| stscl_and2_sfb1 | -107 | sf -40 C 0.6 V | -88 | fs 125 C 0.6 V |
| stscl_and2_sfb2 | -108 | sf -40 C 0.6 V | -88 | fs 125 C 0.6 V |
| stscl_and2_sfb4 | -109 | sf -40 C 0.6 V | -88 | ss -40 C 0.6 V |
| stscl_dlatch_sfb1 | -107 | sf -40 C 0.6 V | -192 | fs 125 C 0.7 V |
| stscl_dlatch_sfb2 | -108 | sf -40 C 0.6 V | -190 | fs 125 C 0.7 V |
| stscl_dlatch_sfb4 | -109 | sf -40 C 0.6 V | -188 | fs 125 C 0.7 V |
| stscl_dff_sfb1 | -107 | sf -40 C 0.6 V | -166 | ff 125 C 0.6 V |
| stscl_dff_sfb2 | -108 | sf -40 C 0.6 V | -166 | ff 125 C 0.6 V |
| stscl_dff_sfb4 | -109 | sf -40 C 0.6 V | -166 | ff 125 C 0.6 V |
| stscl_to_cmos | +60 | ff 125 C 0.6 V | +60 | sf 125 C 0.6 V |
| stscl_from_cmos | +41 | ff 125 C 1.2 V | -5 | ff 125 C 0.6 V |

## Failed points (551)

- pvt stscl_buf_sfb1 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb1 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb1 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb1 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 66.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb1 10 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 10 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 10 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 191.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb1 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf_sfb2 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb2 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb2 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb2 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb2 10 nA ss 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb2 10 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 10 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 10 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb2 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf_sfb4 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb4 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb4 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb4 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb4 10 nA ss 27 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb4 10 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 10 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 10 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb4 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 181.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 215.2 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 215.2 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 210.4 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 10 nA ff 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 209.7 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 215.6 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2_sfb1 10 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb1 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb1 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb1 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 66.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 194.8 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 193.8 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb1 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 10 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 191.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb1 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb2 10 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb2 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb2 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb2 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb2 10 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 195.3 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 194.1 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb2 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 10 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 177.1 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb2 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb4 10 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb4 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb4 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb4 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb4 10 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 195.6 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 194.4 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb4 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 10 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 165.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb4 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 181.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb1 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 83.1 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb1 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb1 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.7 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb1 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 65.8 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 179.8 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 193.8 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb1 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 150.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.8 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb1 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.2 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb2 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 60.3 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb2 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb2 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb2 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 46.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb2 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 180.2 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 194.2 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb2 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 176.6 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb2 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.7 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb4 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 46.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb4 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb4 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb4 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.1 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb4 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 203.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 180.4 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 194.4 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb4 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 3.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 113.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 164.8 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb4 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 181.1 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb1 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 83.5 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb1 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb1 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb1 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 66.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb1 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 198.5 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb1 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 151.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb1 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.5 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb2 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 60.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb2 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb2 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb2 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 47.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb2 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb2 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 199.0 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb2 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 177.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb2 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.0 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb4 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb4 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb4 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb4 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb4 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb4 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 199.3 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb4 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 114.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 165.8 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb4 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 181.5 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb1 10 nA tt -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb1 10 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 66.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 182.6 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 198.4 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 191.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb1 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb2 10 nA tt -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 183.0 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 198.8 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb2 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb4 10 nA tt -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 183.2 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 199.0 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb4 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 181.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb1 10 nA tt -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb1 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb1 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb1 10 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb1 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 195.8 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb1 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 196.8 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb1 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 10 nA sf -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 151.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb1 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb2 10 nA tt -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb2 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb2 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb2 10 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb2 10 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 211.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb2 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 196.3 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb2 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 197.2 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb2 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 10 nA sf -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb2 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb4 10 nA tt -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb4 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb4 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb4 10 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb4 10 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb4 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 196.6 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb4 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 197.4 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb4 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 10 nA sf -40 C 0.7 V: swing, settled (19 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 114.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb4 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 181.8 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 185.8 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 195.5 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 209.0 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 210.1 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 212.9 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 211.0 mV outside V_SW 240 mV +-10%
- pvt stscl_buf_sfb1 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 187.5 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb1 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 151.6 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 163.0 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 195.7 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 152.5 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 171.9 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb2 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 188.6 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb2 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb2 1 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 154.6 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 165.6 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 196.8 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 153.2 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 172.8 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb4 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 189.2 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb4 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb4 1 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 156.1 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 166.9 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 197.4 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 167.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 153.6 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 173.3 mV below 4nU_T 201.2 mV
- pvt stscl_mux2 1 nA tt 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 207.8 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 213.2 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 208.6 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 214.1 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 169.9 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 176.3 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 192.3 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 206.3 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 208.1 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 212.5 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 188.6 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 200.7 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 196.9 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 204.1 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 198.8 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 206.1 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 158.6 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 166.3 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 186.3 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 201.3 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 203.6 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 209.1 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 170.5 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 185.9 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 208.3 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 213.5 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 209.7 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 214.9 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 183.6 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 187.7 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 197.5 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 210.6 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 211.8 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 214.8 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 213.1 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 0.7 V: swing (3 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 202.3 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 202.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 209.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 203.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 210.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 145.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 157.7 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 187.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 203.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 206.4 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 212.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 179.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 194.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 214.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 194.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 204.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 85 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 195.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 204.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 109.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 129.8 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 177.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 198.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 202.4 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 209.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 162.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 183.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 214.0 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 163.8 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 178.5 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb1 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 160.9 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 177.9 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 130.0 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 143.8 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 186.3 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.6 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 186.8 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 207.6 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 176.7 mV below 4nU_T 178.7 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 115.1 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 138.5 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 191.5 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 164.5 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 179.2 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb2 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb2 1 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 161.3 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 178.3 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 131.9 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 145.6 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 187.3 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.6 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 187.6 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 207.6 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 176.9 mV below 4nU_T 178.7 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 115.4 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 138.9 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 192.0 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 164.8 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 179.6 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb4 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb4 1 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 161.5 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 178.6 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 132.9 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 146.5 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 187.8 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 167.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.6 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 188.0 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 207.6 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 177.1 mV below 4nU_T 178.7 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 115.6 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 139.1 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 192.3 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 144.7 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 162.5 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb1 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 141.0 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 161.1 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 113.1 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 128.3 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.3 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 186.8 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 206.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 176.7 mV below 4nU_T 178.7 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 91.6 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 115.1 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 191.5 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 145.2 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 163.0 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb2 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 23.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb2 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 141.3 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 161.4 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 114.4 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 129.6 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 178.1 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 187.6 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 206.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.0 mV below 4nU_T 178.7 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 91.8 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 115.4 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 192.0 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 145.5 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 163.3 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb4 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 18.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb4 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 141.4 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 161.6 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 115.1 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 130.3 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 178.6 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 167.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 188.0 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 206.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.2 mV below 4nU_T 178.7 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 91.9 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 115.6 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 192.3 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 189.5 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 181.4 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb1 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 34.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb1 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 163.7 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb1 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 181.4 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 153.1 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 164.5 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 197.4 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 154.3 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.7 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 173.9 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 1.2 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 201.1 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 190.7 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 182.1 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb2 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb2 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb2 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 164.1 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb2 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 181.9 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 156.1 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 167.2 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 198.6 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 155.1 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.7 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 174.9 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.6 V: swing (5 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 191.3 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 182.5 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb4 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb4 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb4 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 164.4 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb4 1 nA ff 85 C 0.7 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 177.7 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.7 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.6 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 199.2 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.4 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 155.5 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.7 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 175.3 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 170.0 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 184.7 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb1 1 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 169.4 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 159.8 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.6 V: swing, settled (36 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 117.0 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 135.1 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 186.2 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb1 1 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.6 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 186.4 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 207.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.6 V: function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -105.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.7 V: swing, settled (40 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 147.4 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 194.3 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 170.7 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 185.5 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 169.9 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 160.1 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.6 V: swing, settled (36 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 118.6 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 136.6 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 187.2 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb2 1 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.6 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 187.2 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 207.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.6 V: function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -105.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.7 V: swing, settled (40 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 148.0 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 194.8 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 171.2 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 185.9 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 170.2 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 160.3 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.6 V: swing, settled (36 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 119.3 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 137.4 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 187.7 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb4 1 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 167.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.6 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 187.6 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 207.7 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.6 V: function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -105.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.7 V: swing, settled (40 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 148.3 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 195.1 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 154.4 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 173.4 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb1 1 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 34.7 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb1 1 nA ff 85 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 151.7 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb1 1 nA ff 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 173.4 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.6 V: function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +39.8 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +79.7 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 166.5 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb1 1 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.6 V: swing (32 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 186.3 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 206.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.6 V: function, swing, settled (53 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +84.9 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +116.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 192.7 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 155.0 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 174.0 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb2 1 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 23.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb2 1 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb2 1 nA ff 85 C 0.6 V: swing (30 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 152.0 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb2 1 nA ff 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 173.9 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.6 V: function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +40.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +80.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 167.2 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb2 1 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.6 V: swing (32 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 187.0 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 206.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.6 V: function, swing, settled (53 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +85.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +115.5 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 193.1 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 155.3 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 174.4 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb4 1 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb4 1 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb4 1 nA ff 85 C 0.6 V: swing (26 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 152.2 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb4 1 nA ff 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 174.1 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.6 V: function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +40.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +79.9 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 167.6 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb4 1 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.6 V: swing (32 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 187.4 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 206.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.6 V: function, swing, settled (53 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +85.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +114.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 193.4 mV below 4nU_T 201.2 mV
- pvt stscl_to_cmos 1 nA tt 125 C 0.6 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA tt 125 C 0.7 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA tt 125 C 1.2 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 85 C 0.6 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 85 C 0.7 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 85 C 1.2 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 125 C 0.6 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 125 C 0.7 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 125 C 1.2 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA sf 125 C 0.7 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA sf 125 C 1.2 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA fs 125 C 0.6 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +600.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA fs 125 C 0.7 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +700.0 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA fs 125 C 1.2 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1200.0 mV) but the Verilog model gives 0
- pvt stscl_from_cmos 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 200.4 mV below V_SW (1 - 10%)
- pvt stscl_from_cmos 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 200.5 mV below V_SW (1 - 10%)
- pvt stscl_from_cmos 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 201.1 mV below V_SW (1 - 10%)
- pvt stscl_from_cmos 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 213.5 mV below V_SW (1 - 10%)
- pvt stscl_from_cmos 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 213.9 mV below V_SW (1 - 10%)
- pvt stscl_from_cmos 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 215.2 mV below V_SW (1 - 10%)

2179 of 2730 points pass; 2290 s on 3 ngspice workers (2.5 worker-seconds per point).
