# PVT grid (issue 10)

`python -m flow.pvt` (`make pvt`): flow.postlayout's bench and checks on every logic cell (every
drive) and both converters, extracted, on the extracted replica bias fed I_SS, each differential
input pair driven by an extracted stscl_buf and each output pair loading one, over corners
tt/ss/ff/sf/fs x VDD 0.6/0.7/1.2 V, against the Verilog models.
Each vector held 4 us x 10 nA / I_SS. Pass: function equal to the model; plain outputs
within V_SW 240 mV +-10% and above 4 n U_T, SFB outputs above 4 n U_T (of that
corner, temperature and I_SS: sizing/limits.py); stscl_from_cmos above V_SW (1 - 10 %) and 4 n U_T;
stscl_to_cmos Y within 10% of its rail; every sample settled.

Entries: the margin in mV of the smallest output swing over 4 n U_T (stscl_to_cmos: how far Y
stays inside its rail spec); FAIL: the point fails a check (its first failure is listed below and
in reports/not-yet-met.md), with its margin where there is one.

Inputs (sha256 of the extracted netlists, sizing.json, the Verilog models and the bench): `10b2290d5043fea56d51c09bae7e2a85afee202b86c60a906d176421b7e0c871`

## I_SS = 10 nA

981 of 1170 points pass.

4 n U_T (mV): tt -40 C 119.1, 27 C 147.1, 125 C 192.8; ss -40 C 105.9, 27 C 133.3, 125 C 176.7; ff -40 C 123.4, 27 C 151.9, 125 C 199.3; sf -40 C 112.4, 27 C 140.0, 125 C 184.6; fs -40 C 121.2, 27 C 149.4, 125 C 196.0

### 10 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +128 | +128 | +128 | +99 | +99 | +99 | +48 | +48 | +49 |
| stscl_buf_sfb1 | FAIL -36 | +108 | +124 | +85 | +92 | +96 | +47 | +47 | +48 |
| stscl_buf_sfb2 | FAIL -59 | +104 | +124 | +82 | +92 | +96 | +46 | +47 | +48 |
| stscl_buf_sfb4 | FAIL -72 | +100 | +123 | +79 | +91 | +96 | +46 | +47 | +48 |
| stscl_mux2 | +127 | +127 | +127 | +97 | +97 | +98 | +40 | +41 | +44 |
| stscl_xor2 | +126 | +127 | +127 | +97 | +97 | +98 | +40 | +41 | +44 |
| stscl_and2 | +127 | +127 | +127 | +97 | +97 | +98 | +41 | +42 | +44 |
| stscl_dlatch | +127 | +127 | +127 | +97 | +97 | +98 | +39 | +41 | +44 |
| stscl_dff | +126 | +127 | +127 | +97 | +97 | +98 | +39 | +41 | +44 |
| stscl_mux2_sfb1 | FAIL -38 | +108 | +124 | +85 | +92 | +96 | +32 | +39 | +48 |
| stscl_mux2_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +33 | +39 | +48 |
| stscl_mux2_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +33 | +39 | +48 |
| stscl_xor2_sfb1 | FAIL -38 | +108 | +124 | +85 | +92 | +96 | +32 | +39 | +48 |
| stscl_xor2_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +33 | +39 | +48 |
| stscl_xor2_sfb4 | FAIL -74 | +100 | +123 | +78 | +91 | +96 | +33 | +39 | +48 |
| stscl_and2_sfb1 | FAIL -38 | +108 | +124 | +85 | +92 | +96 | +37 | +43 | +48 |
| stscl_and2_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +38 | +43 | +48 |
| stscl_and2_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +38 | +43 | +48 |
| stscl_dlatch_sfb1 | FAIL -37 | +108 | +124 | +85 | +92 | +96 | +37 | +43 | +48 |
| stscl_dlatch_sfb2 | FAIL -60 | +104 | +124 | +81 | +92 | +96 | +38 | +44 | +48 |
| stscl_dlatch_sfb4 | FAIL -73 | +100 | +123 | +78 | +91 | +96 | +38 | +44 | +48 |
| stscl_dff_sfb1 | FAIL -38 | +108 | +124 | +85 | +92 | +96 | +37 | +43 | +48 |
| stscl_dff_sfb2 | FAIL -61 | +104 | +124 | +81 | +92 | +96 | +37 | +44 | +48 |
| stscl_dff_sfb4 | FAIL -74 | +100 | +123 | +78 | +91 | +96 | +38 | +44 | +48 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +128 | +128 | +128 | +100 | +100 | +100 | +53 | +52 | +52 |

### 10 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +144 | +143 | +143 | +116 | +116 | +116 | +69 | +69 | +70 |
| stscl_buf_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -67 | +86 | +111 | +62 | +64 | +67 |
| stscl_buf_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -86 | FAIL +78 | +111 | +60 | +64 | +67 |
| stscl_buf_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -97 | FAIL +71 | +111 | +59 | +63 | +67 |
| stscl_mux2 | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +66 | +67 |
| stscl_xor2 | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +66 | +67 |
| stscl_and2 | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +66 | +67 |
| stscl_dlatch | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +65 | +67 |
| stscl_dff | +142 | +142 | +143 | +114 | +114 | +115 | +65 | +65 | +66 |
| stscl_mux2_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -69 | +86 | +111 | +61 | +64 | +67 |
| stscl_mux2_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -88 | FAIL +77 | +111 | +60 | +64 | +67 |
| stscl_mux2_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_xor2_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -69 | +86 | +111 | +61 | +64 | +67 |
| stscl_xor2_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -88 | FAIL +77 | +111 | +60 | +64 | +67 |
| stscl_xor2_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_and2_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -68 | +86 | +111 | +61 | +64 | +67 |
| stscl_and2_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -87 | FAIL +78 | +111 | +60 | +64 | +67 |
| stscl_and2_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_dlatch_sfb1 | FAIL -105 | FAIL -91 | +137 | FAIL -68 | +86 | +111 | +61 | +64 | +67 |
| stscl_dlatch_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -87 | FAIL +78 | +111 | +60 | +64 | +67 |
| stscl_dlatch_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_dff_sfb1 | FAIL -105 | FAIL -92 | +137 | FAIL -69 | +86 | +111 | +61 | +64 | +67 |
| stscl_dff_sfb2 | FAIL -106 | FAIL -96 | +137 | FAIL -88 | FAIL +77 | +111 | +60 | +64 | +67 |
| stscl_dff_sfb4 | FAIL -106 | FAIL -98 | +137 | FAIL -98 | FAIL +70 | +111 | +58 | +63 | +67 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +144 | +143 | +143 | +116 | +116 | +116 | +71 | +71 | +71 |

### 10 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +121 | +121 | +121 | +91 | +91 | +91 | +31 | +33 | +36 |
| stscl_buf_sfb1 | +109 | +115 | +118 | +87 | +87 | +89 | +13 | +22 | +37 |
| stscl_buf_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | +14 | +22 | +37 |
| stscl_buf_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | +14 | +23 | +37 |
| stscl_mux2 | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +14 | +19 | +29 |
| stscl_xor2 | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +14 | +19 | +29 |
| stscl_and2 | +120 | +120 | +120 | +89 | +89 | +90 | +19 | +23 | +30 |
| stscl_dlatch | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +10 | FAIL +16 | +28 |
| stscl_dff | +120 | +120 | +120 | +89 | +89 | +90 | FAIL +9 | FAIL +15 | +28 |
| stscl_mux2_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -23 | FAIL -8 | +30 |
| stscl_mux2_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -22 | FAIL -8 | +30 |
| stscl_mux2_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -22 | FAIL -8 | +30 |
| stscl_xor2_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -23 | FAIL -8 | +30 |
| stscl_xor2_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -22 | FAIL -8 | +30 |
| stscl_xor2_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -22 | FAIL -8 | +30 |
| stscl_and2_sfb1 | +109 | +115 | +118 | +86 | +87 | +89 | FAIL -9 | +3 | +34 |
| stscl_and2_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -9 | +3 | +34 |
| stscl_and2_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -9 | +3 | +34 |
| stscl_dlatch_sfb1 | +109 | +115 | +118 | +87 | +87 | +89 | FAIL -19 | FAIL -3 | +35 |
| stscl_dlatch_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -2 | +35 |
| stscl_dlatch_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -19 | FAIL -2 | +35 |
| stscl_dff_sfb1 | +109 | +115 | +118 | +87 | +87 | +89 | FAIL -22 | FAIL -4 | +35 |
| stscl_dff_sfb2 | +107 | +114 | +118 | +86 | +87 | +89 | FAIL -22 | FAIL -4 | +35 |
| stscl_dff_sfb4 | +105 | +114 | +118 | +86 | +87 | +89 | FAIL -21 | FAIL -4 | +35 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +121 | +121 | +121 | +92 | +92 | +92 | +44 | +43 | +41 |

### 10 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +133 | +133 | +133 | +104 | +104 | +105 | +54 | +55 | +55 |
| stscl_buf_sfb1 | FAIL -107 | FAIL +39 | +128 | FAIL +51 | +94 | +101 | +51 | +52 | +54 |
| stscl_buf_sfb2 | FAIL -108 | FAIL +18 | +128 | FAIL +37 | +93 | +101 | +50 | +51 | +53 |
| stscl_buf_sfb4 | FAIL -109 | FAIL +1 | +128 | FAIL +25 | +91 | +100 | +50 | +51 | +53 |
| stscl_mux2 | +132 | +132 | +132 | +103 | +103 | +103 | +49 | +50 | +51 |
| stscl_xor2 | +132 | +132 | +132 | +103 | +103 | +103 | +49 | +50 | +51 |
| stscl_and2 | +132 | +132 | +132 | +103 | +103 | +103 | +49 | +50 | +51 |
| stscl_dlatch | +132 | +132 | +132 | +103 | +103 | +103 | +48 | +49 | +51 |
| stscl_dff | +132 | +132 | +132 | +102 | +103 | +103 | +48 | +49 | +51 |
| stscl_mux2_sfb1 | FAIL -107 | FAIL +37 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +53 |
| stscl_mux2_sfb2 | FAIL -108 | FAIL +16 | +128 | FAIL +36 | +93 | +101 | +49 | +51 | +53 |
| stscl_mux2_sfb4 | FAIL -109 | FAIL -0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_xor2_sfb1 | FAIL -107 | FAIL +37 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +53 |
| stscl_xor2_sfb2 | FAIL -108 | FAIL +16 | +128 | FAIL +36 | +93 | +101 | +49 | +51 | +53 |
| stscl_xor2_sfb4 | FAIL -109 | FAIL -0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_and2_sfb1 | FAIL -107 | FAIL +37 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +53 |
| stscl_and2_sfb2 | FAIL -108 | FAIL +17 | +128 | FAIL +36 | +93 | +101 | +50 | +51 | +53 |
| stscl_and2_sfb4 | FAIL -109 | FAIL +0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_dlatch_sfb1 | FAIL -107 | FAIL +38 | +128 | FAIL +51 | +94 | +101 | +50 | +51 | +54 |
| stscl_dlatch_sfb2 | FAIL -108 | FAIL +17 | +128 | FAIL +36 | +93 | +101 | +50 | +51 | +53 |
| stscl_dlatch_sfb4 | FAIL -109 | FAIL +1 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_dff_sfb1 | FAIL -107 | FAIL +37 | +128 | FAIL +50 | +94 | +101 | +50 | +51 | +54 |
| stscl_dff_sfb2 | FAIL -108 | FAIL +16 | +128 | FAIL +36 | +93 | +101 | +50 | +51 | +53 |
| stscl_dff_sfb4 | FAIL -109 | FAIL -0 | +128 | FAIL +24 | +91 | +100 | +49 | +51 | +53 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +133 | +133 | +133 | +105 | +105 | +105 | +57 | +57 | +57 |

### 10 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +127 | +127 | +127 | +98 | +98 | +98 | +46 | +47 | +48 |
| stscl_buf_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +38 | +44 | +48 |
| stscl_buf_sfb2 | FAIL +70 | +118 | +123 | +91 | +93 | +96 | +38 | +44 | +48 |
| stscl_buf_sfb4 | FAIL +60 | +117 | +123 | +90 | +93 | +96 | +39 | +44 | +48 |
| stscl_mux2 | +126 | +126 | +126 | +97 | +97 | +97 | +35 | +37 | +42 |
| stscl_xor2 | +126 | +126 | +126 | +96 | +97 | +97 | +35 | +37 | +42 |
| stscl_and2 | +126 | +126 | +126 | +97 | +97 | +97 | +38 | +39 | +43 |
| stscl_dlatch | +126 | +126 | +126 | +96 | +97 | +97 | +33 | +36 | +42 |
| stscl_dff | +126 | +126 | +126 | +96 | +96 | +97 | +33 | +36 | +42 |
| stscl_mux2_sfb1 | FAIL +80 | +118 | +123 | +91 | +93 | +96 | +14 | +24 | +47 |
| stscl_mux2_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +14 | +24 | +47 |
| stscl_mux2_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +15 | +25 | +47 |
| stscl_xor2_sfb1 | FAIL +80 | +118 | +123 | +91 | +93 | +96 | +14 | +24 | +47 |
| stscl_xor2_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +14 | +24 | +47 |
| stscl_xor2_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +15 | +25 | +47 |
| stscl_and2_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +23 | +31 | +47 |
| stscl_and2_sfb2 | FAIL +69 | +118 | +123 | +90 | +93 | +96 | +23 | +31 | +47 |
| stscl_and2_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +23 | +32 | +47 |
| stscl_dlatch_sfb1 | FAIL +81 | +118 | +123 | +91 | +93 | +96 | +20 | +30 | +47 |
| stscl_dlatch_sfb2 | FAIL +69 | +118 | +123 | +91 | +93 | +96 | +21 | +30 | +47 |
| stscl_dlatch_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +21 | +31 | +47 |
| stscl_dff_sfb1 | FAIL +80 | +118 | +123 | +91 | +93 | +96 | +20 | +30 | +47 |
| stscl_dff_sfb2 | FAIL +69 | +118 | +123 | +91 | +93 | +96 | +20 | +30 | +47 |
| stscl_dff_sfb4 | FAIL +59 | +117 | +123 | +90 | +93 | +96 | +20 | +30 | +47 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +127 | +127 | +127 | +99 | +99 | +99 | +54 | +53 | +51 |

## I_SS = 1 nA

1182 of 1560 points pass.

4 n U_T (mV): tt -40 C 119.2, 27 C 148.1, 85 C 175.6, 125 C 197.3; ss -40 C 105.6, 27 C 133.8, 85 C 159.8, 125 C 179.4; ff -40 C 123.7, 27 C 153.2, 85 C 182.0, 125 C 205.6; sf -40 C 112.4, 27 C 140.9, 85 C 167.5, 125 C 188.1; fs -40 C 121.5, 27 C 150.7, 85 C 178.7, 125 C 201.2

### 1 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +125 | +125 | +125 | +94 | +94 | +94 | +60 | +61 | +62 | FAIL +16 | +20 | +28 |
| stscl_buf_sfb1 | +115 | +120 | +122 | +90 | +91 | +92 | +51 | +56 | +62 | FAIL -19 | FAIL -7 | +23 |
| stscl_buf_sfb2 | +113 | +119 | +122 | +90 | +91 | +92 | +51 | +57 | +62 | FAIL -18 | FAIL -6 | +23 |
| stscl_buf_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +52 | +57 | +62 | FAIL -18 | FAIL -5 | +23 |
| stscl_mux2 | +124 | +124 | +124 | +92 | +92 | +93 | +51 | +54 | +59 | FAIL -10 | FAIL -1 | +19 |
| stscl_xor2 | +124 | +124 | +124 | +92 | +92 | +93 | +51 | +54 | +59 | FAIL -10 | FAIL -1 | +19 |
| stscl_and2 | +124 | +124 | +124 | +92 | +92 | +93 | +54 | +56 | +59 | FAIL -1 | FAIL +6 | +21 |
| stscl_dlatch | +124 | +124 | +124 | +92 | +92 | +93 | +51 | +53 | +58 | FAIL -19 | FAIL -7 | FAIL +17 |
| stscl_dff | +124 | +124 | +124 | +92 | +92 | +93 | +50 | +53 | +58 | FAIL -21 | FAIL -8 | FAIL +17 |
| stscl_mux2_sfb1 | +115 | +119 | +122 | +90 | +91 | +92 | +31 | +40 | +62 | FAIL -68 | FAIL -48 | +5 |
| stscl_mux2_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +31 | +41 | +61 | FAIL -68 | FAIL -48 | +6 |
| stscl_mux2_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +31 | +41 | +61 | FAIL -68 | FAIL -48 | +6 |
| stscl_xor2_sfb1 | +115 | +119 | +122 | +90 | +91 | +92 | +31 | +40 | +62 | FAIL -68 | FAIL -48 | +5 |
| stscl_xor2_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +31 | +41 | +61 | FAIL -68 | FAIL -48 | +6 |
| stscl_xor2_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +31 | +41 | +61 | FAIL -68 | FAIL -48 | +6 |
| stscl_and2_sfb1 | +115 | +120 | +122 | +90 | +91 | +92 | +39 | +46 | +62 | FAIL -50 | FAIL -33 | +11 |
| stscl_and2_sfb2 | +113 | +119 | +122 | +90 | +90 | +92 | +39 | +47 | +61 | FAIL -50 | FAIL -32 | +11 |
| stscl_and2_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +39 | +47 | +61 | FAIL -49 | FAIL -32 | +11 |
| stscl_dlatch_sfb1 | +115 | +119 | +122 | +90 | +91 | +92 | +36 | +45 | +62 | FAIL -95 | FAIL -55 | +9 |
| stscl_dlatch_sfb2 | +113 | +119 | +122 | +90 | +91 | +92 | +37 | +46 | +62 | FAIL -95 | FAIL -55 | +10 |
| stscl_dlatch_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +37 | +46 | +61 | FAIL -94 | FAIL -54 | +10 |
| stscl_dff_sfb1 | +115 | +119 | +122 | +90 | +91 | +92 | +36 | +45 | +62 | FAIL -115 | FAIL -60 | +9 |
| stscl_dff_sfb2 | +113 | +119 | +122 | +90 | +91 | +92 | +36 | +45 | +62 | FAIL -115 | FAIL -60 | +10 |
| stscl_dff_sfb4 | +111 | +119 | +122 | +90 | +90 | +92 | +36 | +46 | +61 | FAIL -114 | FAIL -60 | +10 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | FAIL +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +125 | +125 | +125 | +95 | +95 | +94 | +65 | +65 | +64 | +37 | +36 | +34 |

### 1 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +141 | +141 | +141 | +111 | +111 | +111 | +82 | +82 | +82 | +56 | +57 | +58 |
| stscl_buf_sfb1 | FAIL -71 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +45 | +48 | +57 |
| stscl_buf_sfb2 | FAIL -82 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +45 | +48 | +57 |
| stscl_buf_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +45 | +49 | +56 |
| stscl_mux2 | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +80 | +80 | +50 | +51 | +54 |
| stscl_xor2 | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +80 | +80 | +50 | +51 | +54 |
| stscl_and2 | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +80 | +80 | +51 | +52 | +54 |
| stscl_dlatch | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +80 | +80 | +49 | +51 | +54 |
| stscl_dff | +140 | +140 | +140 | +110 | +110 | +110 | +79 | +79 | +80 | +49 | +51 | +54 |
| stscl_mux2_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +33 | +39 | +52 |
| stscl_mux2_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +33 | +39 | +53 |
| stscl_mux2_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +34 | +39 | +53 |
| stscl_xor2_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +33 | +39 | +52 |
| stscl_xor2_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +33 | +39 | +53 |
| stscl_xor2_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +33 | +39 | +53 |
| stscl_and2_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +37 | +41 | +53 |
| stscl_and2_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +37 | +42 | +53 |
| stscl_and2_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +37 | +42 | +53 |
| stscl_dlatch_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +36 | +41 | +54 |
| stscl_dlatch_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +37 | +42 | +54 |
| stscl_dlatch_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +37 | +42 | +55 |
| stscl_dff_sfb1 | FAIL -72 | +115 | +137 | +100 | +105 | +108 | +78 | +79 | +81 | +36 | +41 | +54 |
| stscl_dff_sfb2 | FAIL -83 | FAIL +108 | +137 | +98 | +105 | +108 | +78 | +79 | +80 | +36 | +42 | +54 |
| stscl_dff_sfb4 | FAIL -88 | FAIL +102 | +137 | +96 | +105 | +108 | +78 | +78 | +80 | +37 | +42 | +54 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +141 | +141 | +141 | +111 | +111 | +111 | +83 | +83 | +83 | +60 | +60 | +60 |

### 1 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +118 | +118 | +118 | +84 | +85 | +85 | FAIL +33 | +37 | +45 | FAIL -47 | FAIL -39 | FAIL -18 |
| stscl_buf_sfb1 | +113 | +114 | +116 | +81 | +84 | +85 | FAIL -4 | +10 | +45 | FAIL -92 | FAIL -75 | FAIL -26 |
| stscl_buf_sfb2 | +113 | +114 | +116 | +82 | +84 | +84 | FAIL -3 | +11 | +45 | FAIL -90 | FAIL -74 | FAIL -25 |
| stscl_buf_sfb4 | +113 | +114 | +116 | +82 | +84 | +84 | FAIL -3 | +11 | +46 | FAIL -89 | FAIL -73 | FAIL -25 |
| stscl_mux2 | +117 | +117 | +117 | +80 | +82 | +84 | FAIL +8 | FAIL +18 | +37 | FAIL -86 | FAIL -72 | FAIL -36 |
| stscl_xor2 | +117 | +117 | +117 | +80 | +82 | +84 | FAIL +8 | FAIL +18 | +37 | FAIL -86 | FAIL -72 | FAIL -36 |
| stscl_and2 | +117 | +117 | +117 | +82 | +82 | +84 | FAIL +17 | FAIL +25 | +39 | FAIL -73 | FAIL -62 | FAIL -32 |
| stscl_dlatch | +117 | +117 | +117 | +80 | +81 | +84 | FAIL +0 | FAIL +12 | +36 | FAIL -100 | FAIL -111 | FAIL -45 |
| stscl_dff | +117 | +117 | +117 | +80 | +81 | +84 | FAIL -2 | FAIL +11 | +36 | FAIL -134 | FAIL -120 | FAIL -46 |
| stscl_mux2_sfb1 | +112 | +113 | +116 | +71 | +76 | +85 | FAIL -56 | FAIL -34 | +27 | FAIL -141 | FAIL -124 | FAIL -58 |
| stscl_mux2_sfb2 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -56 | FAIL -34 | +27 | FAIL -141 | FAIL -124 | FAIL -58 |
| stscl_mux2_sfb4 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -56 | FAIL -34 | +27 | FAIL -141 | FAIL -124 | FAIL -57 |
| stscl_xor2_sfb1 | +112 | +113 | +116 | +71 | +76 | +84 | FAIL -56 | FAIL -34 | +27 | FAIL -141 | FAIL -124 | FAIL -58 |
| stscl_xor2_sfb2 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -56 | FAIL -34 | +27 | FAIL -141 | FAIL -124 | FAIL -58 |
| stscl_xor2_sfb4 | +112 | +113 | +116 | +71 | +77 | +84 | FAIL -56 | FAIL -34 | +27 | FAIL -141 | FAIL -124 | FAIL -57 |
| stscl_and2_sfb1 | +112 | +113 | +116 | +75 | +80 | +85 | FAIL -37 | FAIL -17 | +33 | FAIL -125 | FAIL -108 | FAIL -48 |
| stscl_and2_sfb2 | +112 | +113 | +116 | +75 | +80 | +84 | FAIL -36 | FAIL -17 | +33 | FAIL -125 | FAIL -107 | FAIL -47 |
| stscl_and2_sfb4 | +112 | +114 | +116 | +75 | +80 | +84 | FAIL -36 | FAIL -16 | +34 | FAIL -124 | FAIL -107 | FAIL -47 |
| stscl_dlatch_sfb1 | +112 | +113 | +116 | +75 | +80 | +85 | FAIL -74 | FAIL -37 | +32 | FAIL -138 | FAIL -109 | FAIL -62 |
| stscl_dlatch_sfb2 | +112 | +113 | +116 | +75 | +80 | +84 | FAIL -74 | FAIL -37 | +33 | FAIL -137 | FAIL -108 | FAIL -61 |
| stscl_dlatch_sfb4 | +112 | +114 | +116 | +75 | +80 | +84 | FAIL -74 | FAIL -37 | +33 | FAIL -137 | FAIL -108 | FAIL -61 |
| stscl_dff_sfb1 | +112 | +113 | +116 | +74 | +79 | +85 | FAIL -92 | FAIL -43 | +32 | FAIL -171 | FAIL -142 | FAIL -64 |
| stscl_dff_sfb2 | +112 | +113 | +116 | +75 | +80 | +84 | FAIL -92 | FAIL -42 | +32 | FAIL -175 | FAIL -142 | FAIL -64 |
| stscl_dff_sfb4 | +112 | +113 | +116 | +75 | +80 | +84 | FAIL -91 | FAIL -42 | +33 | FAIL -181 | FAIL -142 | FAIL -64 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | FAIL +60 | FAIL +70 | FAIL +120 | FAIL +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +118 | +118 | +118 | +87 | +87 | +86 | +55 | +53 | +50 | FAIL -5 | FAIL -5 | FAIL -5 |

### 1 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +130 | +130 | +130 | +100 | +100 | +100 | +67 | +67 | +67 | FAIL +17 | FAIL +19 | FAIL +23 |
| stscl_buf_sfb1 | FAIL +79 | +123 | +127 | +94 | +95 | +97 | +65 | +65 | +66 | FAIL +5 | FAIL +11 | FAIL +23 |
| stscl_buf_sfb2 | FAIL +66 | +122 | +127 | +94 | +95 | +97 | +65 | +65 | +66 | FAIL +6 | FAIL +12 | FAIL +23 |
| stscl_buf_sfb4 | FAIL +55 | +121 | +127 | +93 | +95 | +97 | +65 | +65 | +66 | FAIL +7 | FAIL +13 | FAIL +23 |
| stscl_mux2 | +129 | +129 | +130 | +98 | +98 | +98 | +62 | +63 | +65 | FAIL +4 | FAIL +8 | FAIL +16 |
| stscl_xor2 | +129 | +129 | +130 | +98 | +98 | +98 | +62 | +63 | +65 | FAIL +4 | FAIL +8 | FAIL +16 |
| stscl_and2 | +129 | +130 | +130 | +98 | +98 | +99 | +63 | +64 | +65 | FAIL +7 | FAIL +10 | FAIL +17 |
| stscl_dlatch | +129 | +130 | +130 | +98 | +98 | +99 | +62 | +63 | +65 | FAIL +0 | FAIL +5 | FAIL +15 |
| stscl_dff | +129 | +129 | +130 | +98 | +98 | +98 | +62 | +63 | +65 | FAIL +0 | FAIL +5 | FAIL +15 |
| stscl_mux2_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +58 | +62 | +66 | FAIL -18 | FAIL -8 | FAIL +17 |
| stscl_mux2_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +58 | +63 | +66 | FAIL -18 | FAIL -8 | FAIL +17 |
| stscl_mux2_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +58 | +63 | +66 | FAIL -17 | FAIL -7 | FAIL +18 |
| stscl_xor2_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +58 | +62 | +66 | FAIL -18 | FAIL -8 | FAIL +17 |
| stscl_xor2_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +58 | +63 | +66 | FAIL -18 | FAIL -8 | FAIL +17 |
| stscl_xor2_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +58 | +63 | +66 | FAIL -17 | FAIL -7 | FAIL +18 |
| stscl_and2_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +61 | +64 | +66 | FAIL -10 | FAIL -2 | FAIL +19 |
| stscl_and2_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +61 | +65 | +66 | FAIL -9 | FAIL -1 | FAIL +19 |
| stscl_and2_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +61 | +65 | +66 | FAIL -9 | FAIL -1 | FAIL +19 |
| stscl_dlatch_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +61 | +65 | +66 | FAIL -16 | FAIL -5 | FAIL +20 |
| stscl_dlatch_sfb2 | FAIL +65 | +122 | +127 | +94 | +95 | +97 | +61 | +65 | +66 | FAIL -15 | FAIL -4 | FAIL +20 |
| stscl_dlatch_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +61 | +65 | +66 | FAIL -15 | FAIL -4 | FAIL +21 |
| stscl_dff_sfb1 | FAIL +78 | +123 | +127 | +94 | +95 | +97 | +61 | +65 | +66 | FAIL -17 | FAIL -5 | FAIL +20 |
| stscl_dff_sfb2 | FAIL +64 | +122 | +127 | +94 | +95 | +97 | +61 | +65 | +66 | FAIL -16 | FAIL -5 | FAIL +20 |
| stscl_dff_sfb4 | FAIL +54 | +121 | +127 | +93 | +95 | +97 | +61 | +65 | +66 | FAIL -16 | FAIL -5 | FAIL +20 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +130 | +130 | +130 | +100 | +100 | +100 | +69 | +69 | +69 | FAIL +25 | FAIL +26 | FAIL +27 |

### 1 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +124 | +124 | +124 | +93 | +93 | +93 | +56 | +58 | +60 | FAIL +4 | FAIL +13 | +28 |
| stscl_buf_sfb1 | +118 | +119 | +122 | +91 | +91 | +92 | +34 | +43 | +61 | FAIL -58 | FAIL -36 | +14 |
| stscl_buf_sfb2 | +118 | +119 | +122 | +90 | +91 | +91 | +34 | +43 | +61 | FAIL -58 | FAIL -36 | +15 |
| stscl_buf_sfb4 | +118 | +119 | +122 | +90 | +90 | +91 | +35 | +44 | +61 | FAIL -57 | FAIL -35 | +15 |
| stscl_mux2 | +123 | +123 | +123 | +90 | +91 | +91 | +40 | +46 | +56 | FAIL -41 | FAIL -23 | FAIL +15 |
| stscl_xor2 | +123 | +123 | +123 | +90 | +91 | +91 | +40 | +46 | +56 | FAIL -41 | FAIL -23 | FAIL +15 |
| stscl_and2 | +123 | +123 | +123 | +91 | +91 | +92 | +46 | +50 | +57 | FAIL -25 | FAIL -10 | +18 |
| stscl_dlatch | +123 | +123 | +123 | +90 | +91 | +91 | +38 | +44 | +55 | FAIL -69 | FAIL -38 | FAIL +12 |
| stscl_dff | +123 | +123 | +123 | +90 | +90 | +91 | +37 | +44 | +55 | FAIL -75 | FAIL -41 | FAIL +12 |
| stscl_mux2_sfb1 | +117 | +118 | +122 | +86 | +90 | +92 | FAIL -2 | +14 | +53 | FAIL -119 | FAIL -95 | FAIL -14 |
| stscl_mux2_sfb2 | +117 | +118 | +122 | +87 | +90 | +91 | FAIL -2 | +14 | +54 | FAIL -119 | FAIL -95 | FAIL -13 |
| stscl_mux2_sfb4 | +117 | +118 | +122 | +87 | +90 | +91 | FAIL -2 | +15 | +54 | FAIL -119 | FAIL -95 | FAIL -13 |
| stscl_xor2_sfb1 | +117 | +118 | +122 | +86 | +90 | +92 | FAIL -2 | +14 | +53 | FAIL -119 | FAIL -95 | FAIL -14 |
| stscl_xor2_sfb2 | +117 | +118 | +122 | +87 | +90 | +91 | FAIL -2 | +14 | +54 | FAIL -119 | FAIL -95 | FAIL -14 |
| stscl_xor2_sfb4 | +117 | +118 | +122 | +87 | +90 | +91 | FAIL -2 | +15 | +54 | FAIL -119 | FAIL -95 | FAIL -13 |
| stscl_and2_sfb1 | +117 | +118 | +122 | +88 | +91 | +92 | +12 | +26 | +57 | FAIL -99 | FAIL -75 | FAIL -4 |
| stscl_and2_sfb2 | +117 | +118 | +122 | +88 | +90 | +91 | +13 | +26 | +57 | FAIL -99 | FAIL -74 | FAIL -3 |
| stscl_and2_sfb4 | +117 | +118 | +122 | +88 | +90 | +91 | +13 | +26 | +57 | FAIL -99 | FAIL -74 | FAIL -3 |
| stscl_dlatch_sfb1 | +117 | +118 | +122 | +88 | +91 | +92 | +3 | +20 | +57 | FAIL -102 | FAIL -73 | FAIL -10 |
| stscl_dlatch_sfb2 | +117 | +118 | +122 | +88 | +90 | +91 | +3 | +21 | +58 | FAIL -102 | FAIL -73 | FAIL -10 |
| stscl_dlatch_sfb4 | +117 | +118 | +122 | +89 | +90 | +91 | +3 | +21 | +58 | FAIL -101 | FAIL -73 | FAIL -9 |
| stscl_dff_sfb1 | +117 | +118 | +122 | +88 | +91 | +92 | +0 | +19 | +57 | FAIL -118 | FAIL -84 | FAIL -11 |
| stscl_dff_sfb2 | +117 | +118 | +122 | +88 | +91 | +91 | +1 | +19 | +58 | FAIL -118 | FAIL -83 | FAIL -11 |
| stscl_dff_sfb4 | +117 | +118 | +122 | +88 | +90 | +91 | +1 | +20 | +58 | FAIL -118 | FAIL -84 | FAIL -10 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | FAIL +60 | FAIL +70 | FAIL +120 |
| stscl_from_cmos | +124 | +124 | +124 | +94 | +94 | +93 | +67 | +66 | +63 | +47 | +45 | +38 |

Highest temperature at which every cell passes at every supply (and at every lower grid
temperature), at 1 nA: tt 85 C, ss none, ff 27 C, sf none, fs 27 C.

## Lowest margin per cell

| cell | 10 nA: lowest (mV) | at | 1 nA: lowest (mV) | at |
|---|---|---|---|---|
| stscl_buf | +31 | ff 125 C 0.6 V | -47 | ff 125 C 0.6 V |
| stscl_buf_sfb1 | -107 | sf -40 C 0.6 V | -92 | ff 125 C 0.6 V |
| stscl_buf_sfb2 | -108 | sf -40 C 0.6 V | -90 | ff 125 C 0.6 V |
| stscl_buf_sfb4 | -109 | sf -40 C 0.6 V | -89 | ff 125 C 0.6 V |
| stscl_mux2 | +14 | ff 125 C 0.6 V | -86 | ff 125 C 0.6 V |
| stscl_xor2 | +14 | ff 125 C 0.6 V | -86 | ff 125 C 0.6 V |
| stscl_and2 | +19 | ff 125 C 0.6 V | -73 | ff 125 C 0.6 V |
| stscl_dlatch | +10 | ff 125 C 0.6 V | -111 | ff 125 C 0.7 V |
| stscl_dff | +9 | ff 125 C 0.6 V | -134 | ff 125 C 0.6 V |
| stscl_mux2_sfb1 | -107 | sf -40 C 0.6 V | -141 | ff 125 C 0.6 V |
| stscl_mux2_sfb2 | -108 | sf -40 C 0.6 V | -141 | ff 125 C 0.6 V |
| stscl_mux2_sfb4 | -109 | sf -40 C 0.6 V | -141 | ff 125 C 0.6 V |
| stscl_xor2_sfb1 | -107 | sf -40 C 0.6 V | -141 | ff 125 C 0.6 V |
| stscl_xor2_sfb2 | -108 | sf -40 C 0.6 V | -141 | ff 125 C 0.6 V |
| stscl_xor2_sfb4 | -109 | sf -40 C 0.6 V | -141 | ff 125 C 0.6 V |
| stscl_and2_sfb1 | -107 | sf -40 C 0.6 V | -125 | ff 125 C 0.6 V |
| stscl_and2_sfb2 | -108 | sf -40 C 0.6 V | -125 | ff 125 C 0.6 V |
| stscl_and2_sfb4 | -109 | sf -40 C 0.6 V | -124 | ff 125 C 0.6 V |
| stscl_dlatch_sfb1 | -107 | sf -40 C 0.6 V | -138 | ff 125 C 0.6 V |
| stscl_dlatch_sfb2 | -108 | sf -40 C 0.6 V | -137 | ff 125 C 0.6 V |
| stscl_dlatch_sfb4 | -109 | sf -40 C 0.6 V | -137 | ff 125 C 0.6 V |
| stscl_dff_sfb1 | -107 | sf -40 C 0.6 V | -171 | ff 125 C 0.6 V |
| stscl_dff_sfb2 | -108 | sf -40 C 0.6 V | -175 | ff 125 C 0.6 V |
| stscl_dff_sfb4 | -109 | sf -40 C 0.6 V | -181 | ff 125 C 0.6 V |
| stscl_to_cmos | +60 | ff 125 C 0.6 V | +60 | sf 125 C 0.6 V |
| stscl_from_cmos | +41 | ff 125 C 1.2 V | -5 | ff 125 C 0.6 V |

## Failed points (567)

- pvt stscl_buf_sfb1 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb1 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb1 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb1 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_buf_sfb1 10 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 10 nA sf -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 10 nA sf 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_buf_sfb1 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf_sfb2 10 nA tt -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_buf_sfb2 10 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb2 10 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_buf_sfb2 10 nA ss 27 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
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
- pvt stscl_buf_sfb4 10 nA fs -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 213.1 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 213.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 209.2 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 215.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 10 nA ff 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 208.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 214.8 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2_sfb1 10 nA tt -40 C 0.6 V: swing, settled (10 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb1 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb1 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb1 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 192.4 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 191.2 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb1 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 10 nA sf -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb1 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb2 10 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb2 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb2 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb2 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb2 10 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 192.8 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 191.6 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb2 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 10 nA sf -40 C 0.7 V: swing, settled (9 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb2 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_mux2_sfb4 10 nA tt -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_mux2_sfb4 10 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb4 10 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_mux2_sfb4 10 nA ss 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb4 10 nA ss 27 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 193.1 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 191.8 mV below 4nU_T 199.3 mV
- pvt stscl_mux2_sfb4 10 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 10 nA sf -40 C 0.7 V: swing, settled (10 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 10 nA sf 27 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_mux2_sfb4 10 nA fs -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb1 10 nA tt -40 C 0.6 V: swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 83.2 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb1 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb1 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.7 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb1 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 66.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 176.7 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 191.3 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb1 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 150.9 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb1 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.3 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb2 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 60.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb2 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb2 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb2 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 46.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb2 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.1 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 191.6 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb2 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 10 nA sf -40 C 0.7 V: swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 176.7 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb2 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 190.8 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_xor2_sfb4 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 46.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_xor2_sfb4 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb4 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_xor2_sfb4 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb4 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.3 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 191.9 mV below 4nU_T 199.3 mV
- pvt stscl_xor2_sfb4 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 10 nA sf -40 C 0.7 V: swing, settled (6 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 114.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 164.9 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_xor2_sfb4 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 181.2 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb1 10 nA tt -40 C 0.6 V: swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 83.5 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb1 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb1 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb1 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 66.7 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb1 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 196.5 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb1 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 151.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb1 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 202.5 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb2 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 60.7 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb2 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb2 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb2 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 47.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb2 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.5 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb2 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 197.0 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb2 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 10 nA sf -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 177.5 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb2 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.0 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_and2_sfb4 10 nA tt -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_and2_sfb4 10 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb4 10 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_and2_sfb4 10 nA ss 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 36.6 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb4 10 nA ss 27 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 204.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_and2_sfb4 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 197.2 mV below 4nU_T 199.3 mV
- pvt stscl_and2_sfb4 10 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 10 nA sf -40 C 0.7 V: swing, settled (5 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 114.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 10 nA sf 27 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 165.8 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_and2_sfb4 10 nA fs -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 181.5 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb1 10 nA tt -40 C 0.6 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb1 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb1 10 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 179.9 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 196.5 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 10 nA sf -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 151.0 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb1 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb2 10 nA tt -40 C 0.6 V: swing, settled (18 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb2 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb2 10 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 180.3 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 196.9 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 10 nA sf -40 C 0.7 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 130.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb2 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dlatch_sfb4 10 nA tt -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb4 10 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb4 10 nA ss 27 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 180.5 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 197.1 mV below 4nU_T 199.3 mV
- pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 10 nA sf -40 C 0.7 V: swing, settled (23 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 114.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 10 nA sf 27 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dlatch_sfb4 10 nA fs -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb1 10 nA tt -40 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 83.4 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb1 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.4 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb1 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 14.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb1 10 nA ss 27 C 0.6 V: swing, settled (19 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 66.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb1 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 195.4 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb1 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 195.3 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb1 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 5.8 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 10 nA sf -40 C 0.7 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 151.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb1 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 202.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb2 10 nA tt -40 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 60.6 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb2 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb2 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 10.3 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb2 10 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 47.0 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb2 10 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 211.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb2 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 195.9 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb2 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 195.7 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb2 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 4.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 10 nA sf -40 C 0.7 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 130.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 10 nA sf 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 177.2 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb2 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 190.9 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_dff_sfb4 10 nA tt -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 46.9 mV outside V_SW 240 mV +-10% or below 4nU_T 119.1 mV
- pvt stscl_dff_sfb4 10 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 0.2 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb4 10 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 8.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.9 mV
- pvt stscl_dff_sfb4 10 nA ss 27 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 36.4 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb4 10 nA ss 27 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 204.2 mV outside V_SW 240 mV +-10% or below 4nU_T 133.3 mV
- pvt stscl_dff_sfb4 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 196.1 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb4 10 nA ff 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 195.9 mV below 4nU_T 199.3 mV
- pvt stscl_dff_sfb4 10 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 3.4 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 10 nA sf -40 C 0.7 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 114.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 10 nA sf 27 C 0.6 V: swing, settled (19 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 165.4 mV outside V_SW 240 mV +-10% or below 4nU_T 140.0 mV
- pvt stscl_dff_sfb4 10 nA fs -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 181.4 mV outside V_SW 240 mV +-10% or below 4nU_T 121.2 mV
- pvt stscl_buf 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 213.8 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 215.4 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 158.5 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 167.0 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 187.5 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 204.9 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 206.8 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 211.0 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 205.0 mV outside V_SW 240 mV +-10%
- pvt stscl_buf 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 214.0 mV outside V_SW 240 mV +-10%
- pvt stscl_buf_sfb1 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 178.2 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb1 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 190.6 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb1 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb1 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 178.1 mV below 4nU_T 182.0 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 114.1 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 130.4 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 179.4 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb1 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 206.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 143.1 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 164.9 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb2 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 179.2 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb2 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 191.5 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb2 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb2 1 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb2 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 178.7 mV below 4nU_T 182.0 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 115.5 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 131.8 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 180.3 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb2 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 206.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 143.7 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 165.7 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb4 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 179.7 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb4 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 192.0 mV below 4nU_T 197.3 mV
- pvt stscl_buf_sfb4 1 nA ss -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb4 1 nA ss -40 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_buf_sfb4 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 179.0 mV below 4nU_T 182.0 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 116.3 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 132.5 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 180.8 mV below 4nU_T 205.6 mV
- pvt stscl_buf_sfb4 1 nA sf -40 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 206.1 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 207.5 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): the stscl_buf Z drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 144.0 mV below 4nU_T 201.2 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 166.1 mV below 4nU_T 201.2 mV
- pvt stscl_mux2 1 nA tt 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 200.8 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA tt 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 207.9 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 202.0 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 209.1 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 139.0 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 150.5 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 181.1 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 200.4 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 203.4 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 210.2 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 181.1 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 195.3 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 215.8 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 187.6 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 196.7 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 190.4 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 199.5 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 120.0 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 133.2 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 169.5 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 192.0 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 195.9 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 204.4 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 160.7 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 178.7 mV outside V_SW 240 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 215.8 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 1 (A=0 B=1): swing: |Z - Z_N| = 213.8 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 208.7 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 85 C 0.6 V: swing (3 failed checks); e.g. vector 1 (A=0 B=1): swing: |Z - Z_N| = 215.3 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 210.4 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 163.7 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 172.0 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 192.5 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 208.2 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 210.1 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 214.3 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 208.8 mV outside V_SW 240 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 0.7 V: swing (5 failed checks); e.g. vector 1 (A=0 B=1): swing: |Z - Z_N| = 214.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 0.6 V: swing (24 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 198.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 206.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 214.7 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 199.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 207.4 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 0.6 V: function, swing, settled (42 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -105.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA ff 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 143.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 179.8 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 200.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 203.2 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 210.2 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 174.7 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 191.2 mV outside V_SW 240 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 213.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 193.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 203.5 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 214.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 85 C 0.6 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 194.2 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 204.4 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 0.6 V: function, swing, settled (55 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +71.7 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA ff 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 124.0 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 175.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 198.6 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 202.2 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 209.9 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 161.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 183.1 mV outside V_SW 240 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 212.8 mV outside V_SW 240 mV +-10%
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 151.0 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 168.1 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb1 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 147.4 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 166.7 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 84.8 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 102.5 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 163.1 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb1 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 181.8 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.7 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 179.9 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb1 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 176.5 mV below 4nU_T 178.7 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 105.6 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 130.2 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 200.3 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 151.5 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 168.7 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb2 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb2 1 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 147.8 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 167.1 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 85.6 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.2 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 163.7 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb2 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 182.5 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.7 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 180.4 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.8 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb2 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 176.8 mV below 4nU_T 178.7 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 105.9 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 130.6 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 200.8 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 151.8 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 169.0 mV below 4nU_T 197.3 mV
- pvt stscl_mux2_sfb4 1 nA ss -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb4 1 nA ss -40 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 147.9 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 167.3 mV below 4nU_T 182.0 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 85.9 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.6 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 164.1 mV below 4nU_T 205.6 mV
- pvt stscl_mux2_sfb4 1 nA sf -40 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 182.9 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.7 V: swing (12 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 180.7 mV below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): the stscl_buf Z drives: swing: 210.7 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_mux2_sfb4 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 177.0 mV below 4nU_T 178.7 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 106.0 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 130.8 mV below 4nU_T 201.2 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 201.1 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 129.5 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 149.4 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb1 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 125.9 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 147.8 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 64.2 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 81.2 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 147.4 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb1 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 169.9 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 180.0 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb1 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 176.7 mV below 4nU_T 178.7 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 81.9 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 106.1 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 187.3 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 129.8 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 149.8 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb2 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 23.5 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb2 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 126.1 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 148.1 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 64.6 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 81.7 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 147.9 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb2 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.1 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 170.4 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 180.5 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb2 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.0 mV below 4nU_T 178.7 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.0 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 106.4 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 187.8 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 130.0 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 150.1 mV below 4nU_T 197.3 mV
- pvt stscl_xor2_sfb4 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 18.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb4 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 207.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 126.2 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 148.2 mV below 4nU_T 182.0 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 64.9 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.0 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 148.3 mV below 4nU_T 205.6 mV
- pvt stscl_xor2_sfb4 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 167.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 170.7 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 180.7 mV below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 210.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_xor2_sfb4 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 177.2 mV below 4nU_T 178.7 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.1 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 106.5 mV below 4nU_T 201.2 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 188.1 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 181.3 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.7 V: swing (5 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 193.6 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb1 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 34.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb1 1 nA ff 85 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 180.1 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb1 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 170.7 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 118.2 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 134.5 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 183.8 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb1 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.6 V: swing (6 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 183.7 mV below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.7 V: swing (5 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 186.3 mV below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 146.4 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.7 V: swing (7 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.0 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 1.2 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 197.2 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 182.3 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 194.5 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb2 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb2 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb2 1 nA ff 85 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 180.7 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb2 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 171.1 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 119.7 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 136.0 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 184.7 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb2 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 178.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.6 V: swing (6 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 184.4 mV below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.7 V: swing (5 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 186.8 mV below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.3 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 147.1 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.7 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.8 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 1.2 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 197.8 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 182.9 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 195.0 mV below 4nU_T 197.3 mV
- pvt stscl_and2_sfb4 1 nA ss -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb4 1 nA ss -40 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_and2_sfb4 1 nA ff 85 C 0.6 V: swing (5 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 181.1 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb4 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 171.3 mV below 4nU_T 182.0 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 120.5 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 136.8 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 185.2 mV below 4nU_T 205.6 mV
- pvt stscl_and2_sfb4 1 nA sf -40 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.6 V: swing (6 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 184.7 mV below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.7 V: swing (5 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 187.1 mV below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): the stscl_buf Z drives: swing: 211.2 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 147.5 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.7 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 169.3 mV below 4nU_T 201.2 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 1.2 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 198.1 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 161.4 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 177.9 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb1 1 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 34.8 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 160.1 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 179.0 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.6 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -67.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.7 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -96.6 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 171.0 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb1 1 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.6 V: swing (28 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 188.0 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.7 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 183.3 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 211.0 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.6 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.7 V: function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -128.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 191.0 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 162.1 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 178.6 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb2 1 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 160.5 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 179.4 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.6 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -68.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.7 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -97.3 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 171.8 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb2 1 nA sf -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.6 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 173.0 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.7 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 183.8 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.6 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.7 V: function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -128.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 191.5 mV below 4nU_T 201.2 mV
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 162.4 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 179.0 mV below 4nU_T 197.3 mV
- pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb4 1 nA ss -40 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 160.7 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 179.7 mV below 4nU_T 182.0 mV
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.6 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -68.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.7 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -97.6 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 1.2 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 172.2 mV below 4nU_T 205.6 mV
- pvt stscl_dlatch_sfb4 1 nA sf -40 C 0.6 V: swing, settled (17 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.6 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 173.3 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.7 V: swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 184.1 mV below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.6 V: function, swing (40 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.7 V: function, swing, settled (52 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -128.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 191.8 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 153.1 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 172.5 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb1 1 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 34.9 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb1 1 nA ff 85 C 0.6 V: swing, settled (38 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 150.1 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb1 1 nA ff 85 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 172.4 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.6 V: function, swing, settled (62 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +34.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.7 V: function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +75.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 164.9 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb1 1 nA sf -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 191.3 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 185.8 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.7 V: swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 182.8 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.6 V: function, swing, settled (52 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +83.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +118.6 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 190.3 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 153.6 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 173.2 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb2 1 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 23.6 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb2 1 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 214.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb2 1 nA ff 85 C 0.6 V: swing, settled (38 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 150.4 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb2 1 nA ff 85 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 172.8 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.6 V: function, swing, settled (62 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +30.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.7 V: function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +75.5 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 165.6 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb2 1 nA sf -40 C 0.6 V: swing, settled (19 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 178.2 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.6 V: swing (32 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 186.5 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.7 V: swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 183.3 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.6 V: function, swing, settled (52 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +83.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +118.5 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 190.7 mV below 4nU_T 201.2 mV
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 153.9 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 173.5 mV below 4nU_T 197.3 mV
- pvt stscl_dff_sfb4 1 nA ss -40 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 18.1 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb4 1 nA ss -40 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 208.0 mV outside V_SW 240 mV +-10% or below 4nU_T 105.6 mV
- pvt stscl_dff_sfb4 1 nA ff 85 C 0.6 V: swing, settled (28 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 150.6 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb4 1 nA ff 85 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 173.1 mV below 4nU_T 182.0 mV
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.6 V: function, swing, settled (62 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.7 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.7 V: function, swing (46 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +75.7 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 166.0 mV below 4nU_T 205.6 mV
- pvt stscl_dff_sfb4 1 nA sf -40 C 0.6 V: swing, settled (21 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 167.5 mV outside V_SW 240 mV +-10% or below 4nU_T 112.4 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.6 V: swing (32 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 186.9 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.7 V: swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 183.6 mV below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): the stscl_buf Q drives: swing: 210.9 mV outside V_SW 240 mV +-10% or below 4nU_T 188.1 mV
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.6 V: function, swing, settled (53 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +83.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.7 V: function, swing, settled (60 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +118.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 191.0 mV below 4nU_T 201.2 mV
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

2163 of 2730 points pass; 1066 s on 6 ngspice workers (2.3 worker-seconds per point).
