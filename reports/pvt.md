# PVT grid (issue 10)

`python -m flow.pvt` (`make pvt`): flow.postlayout's bench and checks on every logic cell (every
drive) and both converters, extracted, on the extracted replica bias fed I_SS, over corners
tt/ss/ff/sf/fs x VDD 0.6/0.7/1.2 V, against the Verilog models.
Each vector held 4 us x 10 nA / I_SS. Pass: function equal to the model; plain outputs
within V_SW 210 mV +-10% and above 4 n U_T, SFB outputs above 4 n U_T (of that
corner, temperature and I_SS: sizing/limits.py); stscl_from_cmos above V_SW (1 - 10 %) and 4 n U_T;
stscl_to_cmos Y within 10% of its rail; every sample settled.

Entries: the margin in mV of the smallest output swing over 4 n U_T (stscl_to_cmos: how far Y
stays inside its rail spec); FAIL: the point fails a check (its first failure is listed below and
in reports/not-yet-met.md), with its margin where there is one.

Inputs (sha256 of the extracted netlists, sizing.json, the Verilog models and the bench): `5ee73645bc8848e79124270654a732b12bfc2d870a63f89987c2c28115bbd3ab`

## I_SS = 10 nA

1017 of 1170 points pass.

4 n U_T (mV): tt -40 C 101.3, 27 C 129.1, 125 C 172.6; ss -40 C 99.0, 27 C 126.7, 125 C 169.6; ff -40 C 102.0, 27 C 130.0, 125 C 174.0; sf -40 C 100.2, 27 C 127.9, 125 C 171.0; fs -40 C 101.7, 27 C 129.5, 125 C 173.3

### 10 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +118 | +118 | +118 | +90 | +90 | +90 | +34 | +37 | +44 |
| stscl_buf_sfb1 | +110 | +113 | +122 | +86 | +90 | +103 | FAIL -5 | +10 | +49 |
| stscl_buf_sfb2 | +110 | +113 | +122 | +86 | +90 | +103 | FAIL -4 | +10 | +49 |
| stscl_buf_sfb4 | +110 | +113 | +122 | +86 | +90 | +103 | FAIL -5 | +10 | +49 |
| stscl_mux2 | +115 | +116 | +116 | +87 | +87 | +88 | FAIL +9 | +18 | +35 |
| stscl_xor2 | +115 | +116 | +116 | +87 | +87 | +88 | FAIL +9 | +18 | +35 |
| stscl_and2 | +115 | +116 | +116 | +87 | +87 | +88 | +18 | +24 | +37 |
| stscl_dlatch | +115 | +116 | +116 | +87 | +87 | +88 | FAIL +3 | FAIL +14 | +35 |
| stscl_dff | +115 | +115 | +116 | +87 | +87 | +88 | FAIL +3 | FAIL +15 | +35 |
| stscl_mux2_sfb1 | +108 | +111 | +120 | +83 | +87 | +101 | FAIL -49 | FAIL -26 | +32 |
| stscl_mux2_sfb2 | +108 | +111 | +120 | +83 | +87 | +101 | FAIL -49 | FAIL -26 | +32 |
| stscl_mux2_sfb4 | +108 | +111 | +120 | +82 | +87 | +101 | FAIL -49 | FAIL -26 | +32 |
| stscl_xor2_sfb1 | +108 | +111 | +120 | +83 | +87 | +101 | FAIL -49 | FAIL -26 | +32 |
| stscl_xor2_sfb2 | +108 | +111 | +120 | +83 | +87 | +101 | FAIL -49 | FAIL -26 | +32 |
| stscl_xor2_sfb4 | +108 | +111 | +120 | +82 | +87 | +101 | FAIL -49 | FAIL -26 | +32 |
| stscl_and2_sfb1 | +108 | +111 | +121 | +84 | +88 | +101 | FAIL -32 | FAIL -12 | +37 |
| stscl_and2_sfb2 | +108 | +111 | +121 | +84 | +88 | +101 | FAIL -32 | FAIL -12 | +38 |
| stscl_and2_sfb4 | +108 | +111 | +120 | +83 | +88 | +101 | FAIL -32 | FAIL -12 | +38 |
| stscl_dlatch_sfb1 | +108 | +111 | +121 | +84 | +88 | +101 | FAIL -51 | FAIL -23 | +38 |
| stscl_dlatch_sfb2 | +108 | +111 | +121 | +84 | +88 | +101 | FAIL -51 | FAIL -23 | +38 |
| stscl_dlatch_sfb4 | +108 | +111 | +120 | +84 | +88 | +101 | FAIL -51 | FAIL -23 | +38 |
| stscl_dff_sfb1 | +108 | +111 | +120 | +84 | +88 | +101 | FAIL -51 | FAIL -22 | +39 |
| stscl_dff_sfb2 | +108 | +111 | +120 | +84 | +88 | +101 | FAIL -51 | FAIL -22 | +39 |
| stscl_dff_sfb4 | +108 | +110 | +120 | +84 | +88 | +101 | FAIL -51 | FAIL -22 | +39 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +118 | +118 | +118 | +91 | +91 | +91 | +56 | +53 | +49 |

### 10 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +123 | +123 | +123 | +95 | +95 | +96 | +48 | +49 | +51 |
| stscl_buf_sfb1 | +114 | +117 | +127 | +94 | +97 | +109 | +32 | +40 | +64 |
| stscl_buf_sfb2 | +113 | +117 | +127 | +93 | +97 | +109 | +32 | +40 | +65 |
| stscl_buf_sfb4 | +111 | +117 | +126 | +92 | +97 | +108 | +32 | +40 | +65 |
| stscl_mux2 | +120 | +120 | +121 | +91 | +92 | +93 | +36 | +39 | +44 |
| stscl_xor2 | +120 | +120 | +121 | +91 | +92 | +93 | +36 | +39 | +44 |
| stscl_and2 | +120 | +120 | +121 | +91 | +92 | +93 | +39 | +41 | +45 |
| stscl_dlatch | +120 | +120 | +121 | +91 | +92 | +93 | +36 | +39 | +44 |
| stscl_dff | +119 | +120 | +121 | +91 | +92 | +93 | +36 | +39 | +45 |
| stscl_mux2_sfb1 | +112 | +115 | +125 | +90 | +94 | +106 | +10 | +22 | +55 |
| stscl_mux2_sfb2 | +111 | +115 | +125 | +90 | +94 | +106 | +10 | +22 | +56 |
| stscl_mux2_sfb4 | +109 | +114 | +125 | +89 | +94 | +106 | +9 | +22 | +56 |
| stscl_xor2_sfb1 | +112 | +115 | +125 | +90 | +94 | +106 | +10 | +22 | +55 |
| stscl_xor2_sfb2 | +111 | +115 | +125 | +90 | +94 | +106 | +10 | +22 | +56 |
| stscl_xor2_sfb4 | +109 | +114 | +125 | +89 | +94 | +106 | +9 | +22 | +56 |
| stscl_and2_sfb1 | +112 | +115 | +125 | +91 | +94 | +106 | +18 | +28 | +57 |
| stscl_and2_sfb2 | +111 | +115 | +125 | +90 | +94 | +106 | +18 | +28 | +58 |
| stscl_and2_sfb4 | +109 | +114 | +125 | +90 | +94 | +106 | +18 | +28 | +58 |
| stscl_dlatch_sfb1 | +112 | +115 | +125 | +91 | +95 | +107 | +16 | +28 | +59 |
| stscl_dlatch_sfb2 | +111 | +115 | +125 | +91 | +94 | +107 | +16 | +28 | +59 |
| stscl_dlatch_sfb4 | +109 | +114 | +125 | +90 | +94 | +106 | +15 | +27 | +59 |
| stscl_dff_sfb1 | +111 | +115 | +125 | +91 | +94 | +106 | +18 | +29 | +60 |
| stscl_dff_sfb2 | +111 | +114 | +125 | +90 | +94 | +106 | +17 | +29 | +60 |
| stscl_dff_sfb4 | +109 | +114 | +125 | +90 | +94 | +106 | +17 | +29 | +60 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +123 | +123 | +123 | +96 | +96 | +96 | +56 | +55 | +54 |

### 10 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +115 | +115 | +115 | +85 | +86 | +87 | FAIL +2 | +16 | +36 |
| stscl_buf_sfb1 | +107 | +110 | +119 | +78 | +83 | +98 | FAIL -76 | FAIL -44 | +27 |
| stscl_buf_sfb2 | +107 | +110 | +119 | +78 | +83 | +98 | FAIL -76 | FAIL -43 | +27 |
| stscl_buf_sfb4 | +107 | +110 | +119 | +78 | +83 | +98 | FAIL -76 | FAIL -43 | +28 |
| stscl_mux2 | +113 | +113 | +113 | +81 | +82 | +84 | FAIL -46 | FAIL -22 | +21 |
| stscl_xor2 | +113 | +113 | +113 | +81 | +82 | +84 | FAIL -46 | FAIL -22 | +21 |
| stscl_and2 | +113 | +113 | +113 | +82 | +83 | +84 | FAIL -28 | FAIL -8 | +26 |
| stscl_dlatch | +113 | +113 | +113 | +81 | +82 | +84 | FAIL -88 | FAIL -41 | +19 |
| stscl_dff | +113 | +113 | +113 | +81 | +83 | +84 | FAIL -99 | FAIL -45 | +19 |
| stscl_mux2_sfb1 | +106 | +108 | +118 | +68 | +76 | +95 | FAIL -128 | FAIL -99 | FAIL -3 |
| stscl_mux2_sfb2 | +106 | +108 | +118 | +68 | +76 | +95 | FAIL -128 | FAIL -99 | FAIL -2 |
| stscl_mux2_sfb4 | +105 | +108 | +118 | +68 | +76 | +96 | FAIL -128 | FAIL -99 | FAIL -2 |
| stscl_xor2_sfb1 | +106 | +108 | +118 | +68 | +76 | +95 | FAIL -128 | FAIL -99 | FAIL -3 |
| stscl_xor2_sfb2 | +106 | +108 | +118 | +68 | +76 | +95 | FAIL -128 | FAIL -99 | FAIL -2 |
| stscl_xor2_sfb4 | +105 | +108 | +118 | +68 | +76 | +96 | FAIL -128 | FAIL -99 | FAIL -2 |
| stscl_and2_sfb1 | +106 | +108 | +118 | +72 | +79 | +96 | FAIL -112 | FAIL -80 | +8 |
| stscl_and2_sfb2 | +106 | +108 | +118 | +72 | +78 | +96 | FAIL -112 | FAIL -80 | +8 |
| stscl_and2_sfb4 | +106 | +108 | +118 | +72 | +78 | +96 | FAIL -112 | FAIL -80 | +9 |
| stscl_dlatch_sfb1 | +106 | +108 | +118 | +72 | +78 | +96 | FAIL -125 | FAIL -75 | +3 |
| stscl_dlatch_sfb2 | +106 | +108 | +118 | +72 | +78 | +96 | FAIL -125 | FAIL -75 | +4 |
| stscl_dlatch_sfb4 | +106 | +108 | +118 | +72 | +78 | +96 | FAIL -125 | FAIL -75 | +4 |
| stscl_dff_sfb1 | +106 | +108 | +118 | +73 | +79 | +96 | FAIL -142 | FAIL -98 | +4 |
| stscl_dff_sfb2 | +106 | +108 | +118 | +72 | +79 | +97 | FAIL -142 | FAIL -98 | +4 |
| stscl_dff_sfb4 | +105 | +108 | +118 | +72 | +79 | +97 | FAIL -142 | FAIL -98 | +4 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +115 | +115 | +115 | +87 | +87 | +87 | +69 | +62 | +47 |

### 10 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +118 | +118 | +118 | +90 | +90 | +90 | +39 | +40 | +44 |
| stscl_buf_sfb1 | +110 | +112 | +121 | +87 | +91 | +102 | +17 | +26 | +54 |
| stscl_buf_sfb2 | +109 | +112 | +121 | +87 | +91 | +103 | +17 | +26 | +54 |
| stscl_buf_sfb4 | +109 | +112 | +121 | +87 | +91 | +102 | +16 | +26 | +54 |
| stscl_mux2 | +115 | +115 | +116 | +86 | +86 | +87 | +23 | +27 | +36 |
| stscl_xor2 | +115 | +115 | +116 | +86 | +86 | +87 | +23 | +27 | +36 |
| stscl_and2 | +115 | +115 | +116 | +86 | +86 | +87 | +28 | +31 | +37 |
| stscl_dlatch | +115 | +115 | +116 | +86 | +86 | +87 | +20 | +26 | +36 |
| stscl_dff | +115 | +115 | +116 | +86 | +86 | +87 | +20 | +26 | +36 |
| stscl_mux2_sfb1 | +107 | +110 | +119 | +85 | +88 | +100 | FAIL -13 | +2 | +43 |
| stscl_mux2_sfb2 | +107 | +110 | +119 | +84 | +88 | +100 | FAIL -13 | +2 | +43 |
| stscl_mux2_sfb4 | +106 | +109 | +119 | +84 | +88 | +100 | FAIL -14 | +2 | +43 |
| stscl_xor2_sfb1 | +107 | +110 | +119 | +85 | +88 | +100 | FAIL -13 | +2 | +43 |
| stscl_xor2_sfb2 | +107 | +110 | +119 | +84 | +88 | +100 | FAIL -13 | +2 | +43 |
| stscl_xor2_sfb4 | +106 | +109 | +119 | +84 | +88 | +100 | FAIL -14 | +2 | +43 |
| stscl_and2_sfb1 | +107 | +110 | +119 | +85 | +89 | +100 | FAIL -2 | +11 | +46 |
| stscl_and2_sfb2 | +107 | +110 | +119 | +85 | +88 | +100 | FAIL -2 | +11 | +46 |
| stscl_and2_sfb4 | +107 | +109 | +119 | +84 | +88 | +100 | FAIL -2 | +11 | +46 |
| stscl_dlatch_sfb1 | +107 | +110 | +119 | +85 | +89 | +100 | FAIL -9 | +7 | +47 |
| stscl_dlatch_sfb2 | +107 | +110 | +119 | +85 | +89 | +101 | FAIL -9 | +7 | +47 |
| stscl_dlatch_sfb4 | +106 | +109 | +119 | +85 | +88 | +100 | FAIL -9 | +7 | +47 |
| stscl_dff_sfb1 | +107 | +110 | +119 | +85 | +89 | +100 | FAIL -9 | +8 | +47 |
| stscl_dff_sfb2 | +107 | +109 | +119 | +85 | +89 | +100 | FAIL -9 | +8 | +48 |
| stscl_dff_sfb4 | +106 | +109 | +119 | +85 | +88 | +100 | FAIL -9 | +7 | +48 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +118 | +118 | +118 | +90 | +90 | +90 | +50 | +48 | +47 |

### 10 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +119 | +119 | +119 | +92 | +92 | +92 | +23 | +32 | +44 |
| stscl_buf_sfb1 | +112 | +115 | +124 | +86 | +90 | +104 | FAIL -42 | FAIL -16 | +41 |
| stscl_buf_sfb2 | +112 | +115 | +124 | +86 | +90 | +105 | FAIL -42 | FAIL -16 | +41 |
| stscl_buf_sfb4 | +112 | +114 | +124 | +86 | +90 | +105 | FAIL -42 | FAIL -15 | +42 |
| stscl_mux2 | +117 | +117 | +117 | +89 | +89 | +89 | FAIL -16 | FAIL +1 | +32 |
| stscl_xor2 | +117 | +117 | +117 | +89 | +89 | +89 | FAIL -16 | FAIL +1 | +32 |
| stscl_and2 | +117 | +117 | +117 | +89 | +89 | +89 | FAIL -2 | FAIL +13 | +36 |
| stscl_dlatch | +117 | +117 | +117 | +89 | +89 | +89 | FAIL -30 | FAIL -6 | +32 |
| stscl_dff | +117 | +117 | +117 | +89 | +89 | +89 | FAIL -30 | FAIL -5 | +33 |
| stscl_mux2_sfb1 | +110 | +113 | +123 | +80 | +86 | +102 | FAIL -99 | FAIL -67 | +17 |
| stscl_mux2_sfb2 | +110 | +113 | +123 | +80 | +85 | +102 | FAIL -99 | FAIL -67 | +17 |
| stscl_mux2_sfb4 | +110 | +113 | +123 | +80 | +85 | +102 | FAIL -99 | FAIL -67 | +17 |
| stscl_xor2_sfb1 | +110 | +113 | +123 | +80 | +86 | +102 | FAIL -99 | FAIL -67 | +17 |
| stscl_xor2_sfb2 | +110 | +113 | +123 | +80 | +85 | +102 | FAIL -99 | FAIL -67 | +17 |
| stscl_xor2_sfb4 | +110 | +113 | +123 | +80 | +85 | +102 | FAIL -99 | FAIL -67 | +17 |
| stscl_and2_sfb1 | +110 | +113 | +123 | +82 | +87 | +102 | FAIL -79 | FAIL -48 | +25 |
| stscl_and2_sfb2 | +110 | +113 | +123 | +82 | +87 | +102 | FAIL -79 | FAIL -48 | +26 |
| stscl_and2_sfb4 | +110 | +113 | +123 | +82 | +87 | +102 | FAIL -79 | FAIL -48 | +26 |
| stscl_dlatch_sfb1 | +110 | +113 | +123 | +82 | +87 | +103 | FAIL -69 | FAIL -82 | +24 |
| stscl_dlatch_sfb2 | +110 | +113 | +123 | +82 | +87 | +103 | FAIL -69 | FAIL -82 | +24 |
| stscl_dlatch_sfb4 | +110 | +113 | +123 | +82 | +87 | +103 | FAIL -69 | FAIL -82 | +24 |
| stscl_dff_sfb1 | +110 | +113 | +123 | +83 | +88 | +103 | FAIL -84 | FAIL -81 | +26 |
| stscl_dff_sfb2 | +110 | +113 | +123 | +83 | +88 | +103 | FAIL -84 | FAIL -81 | +26 |
| stscl_dff_sfb4 | +110 | +113 | +123 | +83 | +88 | +103 | FAIL -84 | FAIL -81 | +26 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +119 | +119 | +119 | +93 | +93 | +92 | +70 | +64 | +52 |

## I_SS = 1 nA

1065 of 1560 points pass.

4 n U_T (mV): tt -40 C 100.9, 27 C 129.3, 85 C 155.2, 125 C 174.3; ss -40 C 98.5, 27 C 126.7, 85 C 152.2, 125 C 170.8; ff -40 C 101.7, 27 C 130.2, 85 C 156.5, 125 C 176.0; sf -40 C 99.7, 27 C 128.0, 85 C 153.6, 125 C 172.5; fs -40 C 101.3, 27 C 129.8, 85 C 155.8, 125 C 175.2

### 1 nA, tt

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +116 | +116 | +116 | +85 | +85 | +86 | +39 | +46 | +56 | FAIL -48 | FAIL -17 | +28 |
| stscl_buf_sfb1 | +105 | +107 | +114 | +73 | +78 | +91 | FAIL -18 | +5 | +54 | FAIL -129 | FAIL -100 | +5 |
| stscl_buf_sfb2 | +105 | +107 | +115 | +73 | +78 | +91 | FAIL -18 | +6 | +54 | FAIL -129 | FAIL -99 | +5 |
| stscl_buf_sfb4 | +105 | +107 | +115 | +73 | +78 | +92 | FAIL -18 | +6 | +54 | FAIL -129 | FAIL -99 | +6 |
| stscl_mux2 | +114 | +114 | +115 | +80 | +82 | +84 | FAIL +6 | FAIL +22 | +49 | FAIL -109 | FAIL -73 | FAIL +8 |
| stscl_xor2 | +114 | +114 | +114 | +80 | +82 | +84 | FAIL +6 | FAIL +22 | +49 | FAIL -109 | FAIL -73 | FAIL +8 |
| stscl_and2 | +114 | +114 | +115 | +82 | +83 | +84 | FAIL +19 | FAIL +31 | +51 | FAIL -89 | FAIL -52 | +16 |
| stscl_dlatch | +114 | +114 | +115 | +80 | +82 | +84 | FAIL -6 | FAIL +16 | +48 | FAIL -152 | FAIL -94 | FAIL +3 |
| stscl_dff | +114 | +114 | +114 | +80 | +82 | +84 | FAIL -9 | FAIL +14 | +49 | FAIL -164 | FAIL -123 | FAIL +2 |
| stscl_mux2_sfb1 | +104 | +106 | +113 | +61 | +70 | +89 | FAIL -73 | FAIL -42 | +36 | FAIL -158 | FAIL -143 | FAIL -35 |
| stscl_mux2_sfb2 | +104 | +106 | +113 | +61 | +70 | +89 | FAIL -73 | FAIL -42 | +37 | FAIL -158 | FAIL -143 | FAIL -34 |
| stscl_mux2_sfb4 | +104 | +106 | +113 | +61 | +70 | +89 | FAIL -73 | FAIL -42 | +37 | FAIL -158 | FAIL -143 | FAIL -34 |
| stscl_xor2_sfb1 | +104 | +106 | +113 | +61 | +70 | +89 | FAIL -73 | FAIL -42 | +36 | FAIL -158 | FAIL -143 | FAIL -35 |
| stscl_xor2_sfb2 | +104 | +106 | +113 | +61 | +70 | +89 | FAIL -73 | FAIL -42 | +37 | FAIL -158 | FAIL -143 | FAIL -34 |
| stscl_xor2_sfb4 | +104 | +106 | +113 | +61 | +70 | +89 | FAIL -73 | FAIL -42 | +37 | FAIL -158 | FAIL -143 | FAIL -34 |
| stscl_and2_sfb1 | +104 | +106 | +113 | +66 | +73 | +89 | FAIL -53 | FAIL -23 | +43 | FAIL -150 | FAIL -130 | FAIL -19 |
| stscl_and2_sfb2 | +104 | +106 | +113 | +66 | +73 | +90 | FAIL -53 | FAIL -23 | +43 | FAIL -150 | FAIL -130 | FAIL -19 |
| stscl_and2_sfb4 | +104 | +106 | +114 | +66 | +73 | +90 | FAIL -53 | FAIL -23 | +44 | FAIL -150 | FAIL -130 | FAIL -19 |
| stscl_dlatch_sfb1 | +104 | +106 | +113 | +65 | +73 | +90 | FAIL -56 | FAIL -47 | +42 | FAIL -163 | FAIL -152 | FAIL -35 |
| stscl_dlatch_sfb2 | +104 | +106 | +113 | +65 | +73 | +90 | FAIL -56 | FAIL -47 | +42 | FAIL -163 | FAIL -152 | FAIL -35 |
| stscl_dlatch_sfb4 | +104 | +106 | +114 | +65 | +73 | +90 | FAIL -55 | FAIL -47 | +42 | FAIL -163 | FAIL -152 | FAIL -34 |
| stscl_dff_sfb1 | +104 | +106 | +113 | +66 | +73 | +90 | FAIL -64 | FAIL -51 | +42 | FAIL -170 | FAIL -162 | FAIL -38 |
| stscl_dff_sfb2 | +104 | +106 | +113 | +66 | +73 | +90 | FAIL -63 | FAIL -51 | +42 | FAIL -170 | FAIL -162 | FAIL -38 |
| stscl_dff_sfb4 | +104 | +106 | +113 | +66 | +73 | +90 | FAIL -63 | FAIL -51 | +43 | FAIL -170 | FAIL -162 | FAIL -37 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +58 | +68 | +114 |
| stscl_from_cmos | +116 | +116 | +116 | +87 | +87 | +87 | +73 | +68 | +60 | +72 | +64 | +44 |

### 1 nA, ss

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +121 | +121 | +121 | +91 | +91 | +92 | +60 | +61 | +64 | +21 | +29 | +41 |
| stscl_buf_sfb1 | +110 | +112 | +119 | +84 | +87 | +97 | +39 | +47 | +69 | FAIL -36 | FAIL -13 | +34 |
| stscl_buf_sfb2 | +110 | +112 | +119 | +84 | +87 | +98 | +39 | +47 | +69 | FAIL -36 | FAIL -13 | +35 |
| stscl_buf_sfb4 | +110 | +112 | +119 | +84 | +87 | +98 | +39 | +48 | +70 | FAIL -36 | FAIL -13 | +35 |
| stscl_mux2 | +118 | +118 | +119 | +88 | +89 | +89 | +48 | +52 | +60 | FAIL -16 | FAIL +1 | +31 |
| stscl_xor2 | +118 | +118 | +119 | +88 | +89 | +89 | +48 | +52 | +60 | FAIL -16 | FAIL +1 | +31 |
| stscl_and2 | +118 | +118 | +119 | +89 | +89 | +89 | +52 | +55 | +60 | FAIL -1 | FAIL +12 | +34 |
| stscl_dlatch | +118 | +118 | +119 | +88 | +89 | +89 | +47 | +52 | +60 | FAIL -32 | FAIL -8 | +30 |
| stscl_dff | +118 | +118 | +119 | +88 | +89 | +89 | +48 | +52 | +60 | FAIL -35 | FAIL -9 | +30 |
| stscl_mux2_sfb1 | +108 | +110 | +118 | +81 | +85 | +95 | +13 | +28 | +62 | FAIL -91 | FAIL -62 | +15 |
| stscl_mux2_sfb2 | +108 | +110 | +118 | +81 | +85 | +96 | +14 | +28 | +63 | FAIL -91 | FAIL -62 | +16 |
| stscl_mux2_sfb4 | +108 | +110 | +118 | +81 | +85 | +96 | +14 | +28 | +63 | FAIL -91 | FAIL -62 | +16 |
| stscl_xor2_sfb1 | +108 | +110 | +118 | +81 | +84 | +95 | +13 | +28 | +62 | FAIL -91 | FAIL -62 | +15 |
| stscl_xor2_sfb2 | +108 | +110 | +118 | +81 | +85 | +96 | +14 | +28 | +63 | FAIL -91 | FAIL -62 | +16 |
| stscl_xor2_sfb4 | +108 | +110 | +118 | +80 | +85 | +96 | +14 | +28 | +63 | FAIL -91 | FAIL -62 | +16 |
| stscl_and2_sfb1 | +108 | +110 | +118 | +82 | +85 | +96 | +24 | +36 | +64 | FAIL -71 | FAIL -44 | +23 |
| stscl_and2_sfb2 | +108 | +110 | +118 | +82 | +85 | +96 | +24 | +36 | +65 | FAIL -71 | FAIL -43 | +23 |
| stscl_and2_sfb4 | +108 | +110 | +118 | +82 | +85 | +96 | +24 | +36 | +65 | FAIL -71 | FAIL -43 | +23 |
| stscl_dlatch_sfb1 | +108 | +110 | +118 | +82 | +85 | +96 | +19 | +33 | +65 | FAIL -68 | FAIL -78 | +20 |
| stscl_dlatch_sfb2 | +108 | +110 | +118 | +82 | +85 | +96 | +19 | +33 | +65 | FAIL -68 | FAIL -78 | +21 |
| stscl_dlatch_sfb4 | +108 | +110 | +118 | +82 | +85 | +96 | +19 | +34 | +66 | FAIL -68 | FAIL -78 | +21 |
| stscl_dff_sfb1 | +108 | +110 | +118 | +82 | +85 | +96 | +20 | +34 | +65 | FAIL -85 | FAIL -84 | +21 |
| stscl_dff_sfb2 | +108 | +110 | +118 | +82 | +85 | +96 | +20 | +34 | +66 | FAIL -84 | FAIL -84 | +21 |
| stscl_dff_sfb4 | +108 | +110 | +118 | +82 | +85 | +96 | +20 | +34 | +66 | FAIL -84 | FAIL -84 | +22 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 |
| stscl_from_cmos | +121 | +121 | +121 | +92 | +92 | +92 | +68 | +67 | +65 | +57 | +53 | +46 |

### 1 nA, ff

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +112 | +112 | +112 | +76 | +78 | +82 | FAIL -17 | FAIL +12 | +48 | FAIL -77 | FAIL -42 | +21 |
| stscl_buf_sfb1 | +102 | +104 | +111 | +47 | +59 | +84 | FAIL -107 | FAIL -71 | +31 | FAIL -148 | FAIL -127 | FAIL -11 |
| stscl_buf_sfb2 | +102 | +104 | +112 | +47 | +59 | +84 | FAIL -107 | FAIL -71 | +31 | FAIL -148 | FAIL -127 | FAIL -11 |
| stscl_buf_sfb4 | +102 | +104 | +112 | +47 | +59 | +84 | FAIL -107 | FAIL -71 | +31 | FAIL -148 | FAIL -127 | FAIL -10 |
| stscl_mux2 | +111 | +111 | +111 | +60 | +67 | +79 | FAIL -77 | FAIL -37 | +33 | FAIL -132 | FAIL -102 | FAIL -4 |
| stscl_xor2 | +111 | +111 | +111 | +60 | +67 | +79 | FAIL -77 | FAIL -37 | +33 | FAIL -132 | FAIL -102 | FAIL -4 |
| stscl_and2 | +111 | +111 | +111 | +67 | +72 | +80 | FAIL -55 | FAIL -18 | +39 | FAIL -115 | FAIL -81 | FAIL +5 |
| stscl_dlatch | +111 | +111 | +111 | FAIL +58 | +66 | +79 | FAIL -115 | FAIL -87 | FAIL +30 | FAIL -166 | FAIL -151 | FAIL -15 |
| stscl_dff | +111 | +111 | +111 | FAIL +58 | +66 | +79 | FAIL -138 | FAIL -123 | FAIL +29 | FAIL -172 | FAIL -165 | FAIL -17 |
| stscl_mux2_sfb1 | +100 | +103 | +111 | +11 | +32 | +77 | FAIL -137 | FAIL -118 | FAIL -3 | FAIL -166 | FAIL -157 | FAIL -58 |
| stscl_mux2_sfb2 | +100 | +103 | +111 | +11 | +32 | +77 | FAIL -137 | FAIL -118 | FAIL -3 | FAIL -166 | FAIL -157 | FAIL -58 |
| stscl_mux2_sfb4 | +100 | +103 | +111 | +11 | +32 | +78 | FAIL -137 | FAIL -118 | FAIL -2 | FAIL -166 | FAIL -157 | FAIL -58 |
| stscl_xor2_sfb1 | +100 | +103 | +111 | +11 | +32 | +77 | FAIL -137 | FAIL -118 | FAIL -3 | FAIL -166 | FAIL -157 | FAIL -58 |
| stscl_xor2_sfb2 | +100 | +103 | +111 | +11 | +32 | +77 | FAIL -137 | FAIL -118 | FAIL -3 | FAIL -166 | FAIL -157 | FAIL -58 |
| stscl_xor2_sfb4 | +100 | +103 | +111 | +11 | +32 | +78 | FAIL -137 | FAIL -118 | FAIL -2 | FAIL -166 | FAIL -157 | FAIL -58 |
| stscl_and2_sfb1 | +101 | +103 | +111 | +26 | +43 | +80 | FAIL -129 | FAIL -103 | +10 | FAIL -162 | FAIL -149 | FAIL -41 |
| stscl_and2_sfb2 | +101 | +103 | +111 | +26 | +44 | +80 | FAIL -129 | FAIL -103 | +11 | FAIL -162 | FAIL -149 | FAIL -40 |
| stscl_and2_sfb4 | +101 | +103 | +111 | +26 | +44 | +80 | FAIL -129 | FAIL -103 | +11 | FAIL -162 | FAIL -149 | FAIL -40 |
| stscl_dlatch_sfb1 | +101 | +103 | +111 | +16 | +38 | +80 | FAIL -144 | FAIL -123 | +2 | FAIL -170 | FAIL -165 | FAIL -68 |
| stscl_dlatch_sfb2 | +101 | +103 | +111 | +17 | +38 | +80 | FAIL -144 | FAIL -123 | +2 | FAIL -170 | FAIL -165 | FAIL -68 |
| stscl_dlatch_sfb4 | +101 | +103 | +111 | +17 | +38 | +80 | FAIL -144 | FAIL -123 | +2 | FAIL -170 | FAIL -164 | FAIL -68 |
| stscl_dff_sfb1 | +101 | +103 | +111 | +15 | +38 | +80 | FAIL -150 | FAIL -139 | FAIL -1 | FAIL -175 | FAIL -171 | FAIL -77 |
| stscl_dff_sfb2 | +101 | +103 | +111 | +15 | +38 | +80 | FAIL -150 | FAIL -139 | FAIL -0 | FAIL -175 | FAIL -171 | FAIL -77 |
| stscl_dff_sfb4 | +101 | +103 | +111 | +15 | +38 | +80 | FAIL -150 | FAIL -139 | FAIL -0 | FAIL -175 | FAIL -171 | FAIL -76 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +48 | +60 | +94 | FAIL +57 | FAIL +64 | FAIL +7 |
| stscl_from_cmos | +112 | +112 | +112 | +87 | +86 | +83 | +89 | +79 | +59 | +76 | +69 | +44 |

### 1 nA, sf

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +116 | +116 | +115 | +85 | +85 | +86 | +49 | +52 | +56 | FAIL -1 | FAIL +9 | +28 |
| stscl_buf_sfb1 | +106 | +108 | +115 | +78 | +81 | +92 | +19 | +31 | +60 | FAIL -61 | FAIL -38 | +19 |
| stscl_buf_sfb2 | +106 | +108 | +115 | +78 | +82 | +92 | +19 | +31 | +61 | FAIL -60 | FAIL -38 | +19 |
| stscl_buf_sfb4 | +106 | +108 | +115 | +78 | +82 | +93 | +19 | +31 | +61 | FAIL -60 | FAIL -38 | +20 |
| stscl_mux2 | +113 | +113 | +114 | +82 | +83 | +84 | FAIL +31 | +39 | +52 | FAIL -41 | FAIL -23 | FAIL +16 |
| stscl_xor2 | +113 | +113 | +114 | +82 | +83 | +84 | FAIL +31 | +39 | +52 | FAIL -41 | FAIL -23 | FAIL +16 |
| stscl_and2 | +113 | +114 | +114 | +83 | +83 | +84 | +38 | +44 | +53 | FAIL -26 | FAIL -11 | +20 |
| stscl_dlatch | +113 | +113 | +114 | +82 | +83 | +84 | FAIL +27 | +36 | +51 | FAIL -90 | FAIL -49 | FAIL +12 |
| stscl_dff | +113 | +113 | +114 | +82 | +83 | +84 | FAIL +26 | +36 | +51 | FAIL -124 | FAIL -61 | FAIL +11 |
| stscl_mux2_sfb1 | +104 | +106 | +113 | +72 | +77 | +90 | FAIL -19 | +1 | +50 | FAIL -113 | FAIL -90 | FAIL -6 |
| stscl_mux2_sfb2 | +104 | +106 | +113 | +72 | +77 | +91 | FAIL -19 | +1 | +51 | FAIL -113 | FAIL -90 | FAIL -6 |
| stscl_mux2_sfb4 | +104 | +106 | +114 | +72 | +77 | +91 | FAIL -19 | +2 | +51 | FAIL -113 | FAIL -90 | FAIL -5 |
| stscl_xor2_sfb1 | +104 | +106 | +113 | +72 | +77 | +90 | FAIL -19 | +1 | +50 | FAIL -113 | FAIL -90 | FAIL -6 |
| stscl_xor2_sfb2 | +104 | +106 | +113 | +72 | +77 | +91 | FAIL -19 | +1 | +51 | FAIL -113 | FAIL -90 | FAIL -6 |
| stscl_xor2_sfb4 | +104 | +106 | +114 | +72 | +77 | +91 | FAIL -19 | +2 | +51 | FAIL -113 | FAIL -90 | FAIL -5 |
| stscl_and2_sfb1 | +105 | +107 | +113 | +74 | +79 | +91 | FAIL -4 | +14 | +54 | FAIL -95 | FAIL -71 | +4 |
| stscl_and2_sfb2 | +105 | +107 | +114 | +74 | +79 | +91 | FAIL -4 | +14 | +54 | FAIL -95 | FAIL -71 | +4 |
| stscl_and2_sfb4 | +105 | +107 | +114 | +74 | +79 | +91 | FAIL -4 | +14 | +54 | FAIL -95 | FAIL -71 | +4 |
| stscl_dlatch_sfb1 | +105 | +107 | +113 | +74 | +79 | +91 | FAIL -17 | +6 | +54 | FAIL -120 | FAIL -77 | FAIL -3 |
| stscl_dlatch_sfb2 | +105 | +107 | +114 | +74 | +79 | +91 | FAIL -17 | +6 | +54 | FAIL -120 | FAIL -77 | FAIL -2 |
| stscl_dlatch_sfb4 | +104 | +106 | +114 | +74 | +79 | +91 | FAIL -17 | +6 | +54 | FAIL -120 | FAIL -77 | FAIL -2 |
| stscl_dff_sfb1 | +104 | +106 | +113 | +74 | +79 | +91 | FAIL -20 | +5 | +54 | FAIL -151 | FAIL -107 | FAIL -6 |
| stscl_dff_sfb2 | +104 | +106 | +113 | +74 | +79 | +91 | FAIL -20 | +5 | +54 | FAIL -151 | FAIL -107 | FAIL -5 |
| stscl_dff_sfb4 | +104 | +106 | +114 | +74 | +79 | +91 | FAIL -20 | +5 | +54 | FAIL -151 | FAIL -107 | FAIL -5 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | +37 | +35 | FAIL -212 |
| stscl_from_cmos | +116 | +116 | +116 | +86 | +86 | +86 | +63 | +61 | +59 | +42 | +40 | +35 |

### 1 nA, fs

| cell | -40 C 0.6 V | -40 C 0.7 V | -40 C 1.2 V | 27 C 0.6 V | 27 C 0.7 V | 27 C 1.2 V | 85 C 0.6 V | 85 C 0.7 V | 85 C 1.2 V | 125 C 0.6 V | 125 C 0.7 V | 125 C 1.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stscl_buf | +117 | +117 | +117 | +84 | +85 | +87 | FAIL +11 | FAIL +32 | +56 | FAIL -100 | FAIL -57 | +26 |
| stscl_buf_sfb1 | +105 | +108 | +115 | +64 | +72 | +90 | FAIL -79 | FAIL -39 | +44 | FAIL -155 | FAIL -137 | FAIL -9 |
| stscl_buf_sfb2 | +105 | +108 | +115 | +64 | +72 | +90 | FAIL -79 | FAIL -39 | +44 | FAIL -155 | FAIL -137 | FAIL -9 |
| stscl_buf_sfb4 | +105 | +108 | +115 | +65 | +72 | +91 | FAIL -79 | FAIL -39 | +44 | FAIL -155 | FAIL -137 | FAIL -9 |
| stscl_mux2 | +115 | +115 | +116 | +75 | +79 | +85 | FAIL -44 | FAIL -9 | +44 | FAIL -145 | FAIL -118 | FAIL -0 |
| stscl_xor2 | +115 | +115 | +116 | +75 | +79 | +85 | FAIL -44 | FAIL -9 | +44 | FAIL -145 | FAIL -118 | FAIL -0 |
| stscl_and2 | +115 | +115 | +116 | +79 | +81 | +85 | FAIL -23 | FAIL +7 | +48 | FAIL -132 | FAIL -98 | FAIL +10 |
| stscl_dlatch | +115 | +115 | +116 | +75 | +79 | +85 | FAIL -101 | FAIL -27 | +43 | FAIL -165 | FAIL -151 | FAIL -8 |
| stscl_dff | +115 | +115 | +116 | +76 | +80 | +85 | FAIL -98 | FAIL -31 | +43 | FAIL -171 | FAIL -163 | FAIL -9 |
| stscl_mux2_sfb1 | +104 | +107 | +114 | +43 | +56 | +86 | FAIL -122 | FAIL -94 | +17 | FAIL -168 | FAIL -161 | FAIL -58 |
| stscl_mux2_sfb2 | +104 | +107 | +114 | +43 | +56 | +86 | FAIL -122 | FAIL -94 | +17 | FAIL -168 | FAIL -161 | FAIL -58 |
| stscl_mux2_sfb4 | +104 | +107 | +114 | +43 | +56 | +87 | FAIL -122 | FAIL -94 | +17 | FAIL -168 | FAIL -161 | FAIL -58 |
| stscl_xor2_sfb1 | +104 | +107 | +114 | +43 | +56 | +86 | FAIL -122 | FAIL -94 | +17 | FAIL -168 | FAIL -161 | FAIL -58 |
| stscl_xor2_sfb2 | +104 | +107 | +114 | +43 | +56 | +86 | FAIL -122 | FAIL -94 | +17 | FAIL -168 | FAIL -161 | FAIL -58 |
| stscl_xor2_sfb4 | +104 | +107 | +114 | +43 | +56 | +87 | FAIL -122 | FAIL -94 | +17 | FAIL -168 | FAIL -161 | FAIL -58 |
| stscl_and2_sfb1 | +105 | +107 | +114 | +52 | +63 | +88 | FAIL -109 | FAIL -75 | +27 | FAIL -165 | FAIL -155 | FAIL -40 |
| stscl_and2_sfb2 | +105 | +107 | +114 | +52 | +63 | +88 | FAIL -109 | FAIL -75 | +28 | FAIL -165 | FAIL -155 | FAIL -40 |
| stscl_and2_sfb4 | +104 | +107 | +114 | +52 | +63 | +88 | FAIL -109 | FAIL -75 | +28 | FAIL -165 | FAIL -155 | FAIL -39 |
| stscl_dlatch_sfb1 | +105 | +107 | +114 | +49 | +61 | +88 | FAIL -125 | FAIL -75 | +23 | FAIL -169 | FAIL -164 | FAIL -69 |
| stscl_dlatch_sfb2 | +104 | +107 | +114 | +49 | +61 | +88 | FAIL -125 | FAIL -75 | +24 | FAIL -169 | FAIL -164 | FAIL -68 |
| stscl_dlatch_sfb4 | +104 | +107 | +114 | +49 | +61 | +88 | FAIL -125 | FAIL -74 | +24 | FAIL -169 | FAIL -164 | FAIL -68 |
| stscl_dff_sfb1 | +104 | +107 | +114 | +50 | +63 | +88 | FAIL -136 | FAIL -89 | +24 | FAIL -174 | FAIL -170 | FAIL -72 |
| stscl_dff_sfb2 | +104 | +107 | +114 | +50 | +63 | +88 | FAIL -136 | FAIL -89 | +24 | FAIL -174 | FAIL -170 | FAIL -71 |
| stscl_dff_sfb4 | +104 | +107 | +114 | +50 | +63 | +89 | FAIL -136 | FAIL -89 | +25 | FAIL -174 | FAIL -170 | FAIL -71 |
| stscl_to_cmos | +60 | +70 | +120 | +60 | +70 | +120 | +60 | +70 | +120 | FAIL -185 | +51 | +118 |
| stscl_from_cmos | +117 | +117 | +117 | +90 | +89 | +88 | +90 | +81 | +64 | +93 | +84 | +51 |

Highest temperature at which every cell passes at every supply (and at every lower grid
temperature), at 1 nA: tt 27 C, ss 85 C, ff -40 C, sf 27 C, fs 27 C.

## Lowest margin per cell

| cell | 10 nA: lowest (mV) | at | 1 nA: lowest (mV) | at |
|---|---|---|---|---|
| stscl_buf | +2 | ff 125 C 0.6 V | -100 | fs 125 C 0.6 V |
| stscl_buf_sfb1 | -76 | ff 125 C 0.6 V | -155 | fs 125 C 0.6 V |
| stscl_buf_sfb2 | -76 | ff 125 C 0.6 V | -155 | fs 125 C 0.6 V |
| stscl_buf_sfb4 | -76 | ff 125 C 0.6 V | -155 | fs 125 C 0.6 V |
| stscl_mux2 | -46 | ff 125 C 0.6 V | -145 | fs 125 C 0.6 V |
| stscl_xor2 | -46 | ff 125 C 0.6 V | -145 | fs 125 C 0.6 V |
| stscl_and2 | -28 | ff 125 C 0.6 V | -132 | fs 125 C 0.6 V |
| stscl_dlatch | -88 | ff 125 C 0.6 V | -166 | ff 125 C 0.6 V |
| stscl_dff | -99 | ff 125 C 0.6 V | -172 | ff 125 C 0.6 V |
| stscl_mux2_sfb1 | -128 | ff 125 C 0.6 V | -168 | fs 125 C 0.6 V |
| stscl_mux2_sfb2 | -128 | ff 125 C 0.6 V | -168 | fs 125 C 0.6 V |
| stscl_mux2_sfb4 | -128 | ff 125 C 0.6 V | -168 | fs 125 C 0.6 V |
| stscl_xor2_sfb1 | -128 | ff 125 C 0.6 V | -168 | fs 125 C 0.6 V |
| stscl_xor2_sfb2 | -128 | ff 125 C 0.6 V | -168 | fs 125 C 0.6 V |
| stscl_xor2_sfb4 | -128 | ff 125 C 0.6 V | -168 | fs 125 C 0.6 V |
| stscl_and2_sfb1 | -112 | ff 125 C 0.6 V | -165 | fs 125 C 0.6 V |
| stscl_and2_sfb2 | -112 | ff 125 C 0.6 V | -165 | fs 125 C 0.6 V |
| stscl_and2_sfb4 | -112 | ff 125 C 0.6 V | -165 | fs 125 C 0.6 V |
| stscl_dlatch_sfb1 | -125 | ff 125 C 0.6 V | -170 | ff 125 C 0.6 V |
| stscl_dlatch_sfb2 | -125 | ff 125 C 0.6 V | -170 | ff 125 C 0.6 V |
| stscl_dlatch_sfb4 | -125 | ff 125 C 0.6 V | -170 | ff 125 C 0.6 V |
| stscl_dff_sfb1 | -142 | ff 125 C 0.6 V | -175 | ff 125 C 0.6 V |
| stscl_dff_sfb2 | -142 | ff 125 C 0.6 V | -175 | ff 125 C 0.6 V |
| stscl_dff_sfb4 | -142 | ff 125 C 0.6 V | -175 | ff 125 C 0.6 V |
| stscl_to_cmos | +60 | ff 125 C 0.6 V | -212 | sf 125 C 1.2 V |
| stscl_from_cmos | +47 | ff 125 C 1.2 V | +35 | sf 125 C 1.2 V |

## Failed points (648)

- pvt stscl_buf 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 176.3 mV outside V_SW 210 mV +-10%
- pvt stscl_buf_sfb1 10 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 168.0 mV below 4nU_T 172.6 mV
- pvt stscl_buf_sfb1 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 97.9 mV below 4nU_T 174.0 mV
- pvt stscl_buf_sfb1 10 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 130.4 mV below 4nU_T 174.0 mV
- pvt stscl_buf_sfb1 10 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 131.2 mV below 4nU_T 173.3 mV
- pvt stscl_buf_sfb1 10 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 157.6 mV below 4nU_T 173.3 mV
- pvt stscl_buf_sfb2 10 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 168.1 mV below 4nU_T 172.6 mV
- pvt stscl_buf_sfb2 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 98.0 mV below 4nU_T 174.0 mV
- pvt stscl_buf_sfb2 10 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 130.6 mV below 4nU_T 174.0 mV
- pvt stscl_buf_sfb2 10 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 131.3 mV below 4nU_T 173.3 mV
- pvt stscl_buf_sfb2 10 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 157.7 mV below 4nU_T 173.3 mV
- pvt stscl_buf_sfb4 10 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 168.0 mV below 4nU_T 172.6 mV
- pvt stscl_buf_sfb4 10 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 98.0 mV below 4nU_T 174.0 mV
- pvt stscl_buf_sfb4 10 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 130.6 mV below 4nU_T 174.0 mV
- pvt stscl_buf_sfb4 10 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 131.3 mV below 4nU_T 173.3 mV
- pvt stscl_buf_sfb4 10 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 157.8 mV below 4nU_T 173.3 mV
- pvt stscl_mux2 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 181.3 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 10 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 148.9 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 10 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 169.0 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 10 nA fs 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 174.4 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 10 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 188.5 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 181.3 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 128.0 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 10 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 152.2 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 10 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.0 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 10 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 174.6 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 10 nA ff 125 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 178.9 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 169.1 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 10 nA fs 125 C 0.6 V: swing (3 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 174.8 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 10 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 188.9 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 175.6 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 10 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 186.9 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 10 nA ff 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 139.3 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 10 nA ff 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 163.5 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 10 nA fs 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 173.1 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 10 nA fs 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 188.6 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 10 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 186.4 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 10 nA tt 125 C 0.7 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 187.3 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 10 nA ff 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 116.0 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 10 nA ff 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 151.3 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 10 nA fs 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 167.5 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 10 nA fs 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 186.7 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2_sfb1 10 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 142.9 mV below 4nU_T 172.6 mV
- pvt stscl_mux2_sfb1 10 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 162.2 mV below 4nU_T 172.6 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 64.1 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 96.7 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb1 10 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 171.4 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb1 10 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 171.0 mV below 4nU_T 171.0 mV
- pvt stscl_mux2_sfb1 10 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 96.5 mV below 4nU_T 173.3 mV
- pvt stscl_mux2_sfb1 10 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 127.6 mV below 4nU_T 173.3 mV
- pvt stscl_mux2_sfb2 10 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 143.0 mV below 4nU_T 172.6 mV
- pvt stscl_mux2_sfb2 10 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 162.3 mV below 4nU_T 172.6 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 64.1 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 96.8 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb2 10 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 171.7 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb2 10 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 171.0 mV below 4nU_T 171.0 mV
- pvt stscl_mux2_sfb2 10 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 96.5 mV below 4nU_T 173.3 mV
- pvt stscl_mux2_sfb2 10 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 127.7 mV below 4nU_T 173.3 mV
- pvt stscl_mux2_sfb4 10 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 142.9 mV below 4nU_T 172.6 mV
- pvt stscl_mux2_sfb4 10 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 162.3 mV below 4nU_T 172.6 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 64.1 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 96.8 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb4 10 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 171.8 mV below 4nU_T 174.0 mV
- pvt stscl_mux2_sfb4 10 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 170.9 mV below 4nU_T 171.0 mV
- pvt stscl_mux2_sfb4 10 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 96.5 mV below 4nU_T 173.3 mV
- pvt stscl_mux2_sfb4 10 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 127.7 mV below 4nU_T 173.3 mV
- pvt stscl_xor2_sfb1 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 123.9 mV below 4nU_T 172.6 mV
- pvt stscl_xor2_sfb1 10 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 146.2 mV below 4nU_T 172.6 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 45.8 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 74.7 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb1 10 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 171.4 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb1 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.7 mV below 4nU_T 171.0 mV
- pvt stscl_xor2_sfb1 10 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 74.2 mV below 4nU_T 173.3 mV
- pvt stscl_xor2_sfb1 10 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 106.1 mV below 4nU_T 173.3 mV
- pvt stscl_xor2_sfb2 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 123.9 mV below 4nU_T 172.6 mV
- pvt stscl_xor2_sfb2 10 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 146.3 mV below 4nU_T 172.6 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 45.8 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 74.8 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb2 10 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 171.7 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb2 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.7 mV below 4nU_T 171.0 mV
- pvt stscl_xor2_sfb2 10 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 74.2 mV below 4nU_T 173.3 mV
- pvt stscl_xor2_sfb2 10 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 106.1 mV below 4nU_T 173.3 mV
- pvt stscl_xor2_sfb4 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 123.9 mV below 4nU_T 172.6 mV
- pvt stscl_xor2_sfb4 10 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 146.3 mV below 4nU_T 172.6 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 45.8 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 74.8 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb4 10 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 171.8 mV below 4nU_T 174.0 mV
- pvt stscl_xor2_sfb4 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 157.5 mV below 4nU_T 171.0 mV
- pvt stscl_xor2_sfb4 10 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 74.2 mV below 4nU_T 173.3 mV
- pvt stscl_xor2_sfb4 10 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 106.1 mV below 4nU_T 173.3 mV
- pvt stscl_and2_sfb1 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 170.4 mV below 4nU_T 172.6 mV
- pvt stscl_and2_sfb1 10 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 163.8 mV below 4nU_T 172.6 mV
- pvt stscl_and2_sfb1 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 100.8 mV below 4nU_T 174.0 mV
- pvt stscl_and2_sfb1 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 133.3 mV below 4nU_T 174.0 mV
- pvt stscl_and2_sfb1 10 nA sf 125 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 169.0 mV below 4nU_T 171.0 mV
- pvt stscl_and2_sfb1 10 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 134.0 mV below 4nU_T 173.3 mV
- pvt stscl_and2_sfb1 10 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 160.2 mV below 4nU_T 173.3 mV
- pvt stscl_and2_sfb2 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 170.5 mV below 4nU_T 172.6 mV
- pvt stscl_and2_sfb2 10 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 163.9 mV below 4nU_T 172.6 mV
- pvt stscl_and2_sfb2 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 100.9 mV below 4nU_T 174.0 mV
- pvt stscl_and2_sfb2 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 133.5 mV below 4nU_T 174.0 mV
- pvt stscl_and2_sfb2 10 nA sf 125 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 169.0 mV below 4nU_T 171.0 mV
- pvt stscl_and2_sfb2 10 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 134.1 mV below 4nU_T 173.3 mV
- pvt stscl_and2_sfb2 10 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 160.4 mV below 4nU_T 173.3 mV
- pvt stscl_and2_sfb4 10 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 170.4 mV below 4nU_T 172.6 mV
- pvt stscl_and2_sfb4 10 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 163.8 mV below 4nU_T 172.6 mV
- pvt stscl_and2_sfb4 10 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 100.9 mV below 4nU_T 174.0 mV
- pvt stscl_and2_sfb4 10 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 133.5 mV below 4nU_T 174.0 mV
- pvt stscl_and2_sfb4 10 nA sf 125 C 0.6 V: swing (1 failed checks); e.g. vector 3 (A=1 B=1): swing: |Z - Z_N| = 168.8 mV below 4nU_T 171.0 mV
- pvt stscl_and2_sfb4 10 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 134.1 mV below 4nU_T 173.3 mV
- pvt stscl_and2_sfb4 10 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 160.4 mV below 4nU_T 173.3 mV
- pvt stscl_dlatch_sfb1 10 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 155.5 mV below 4nU_T 172.6 mV
- pvt stscl_dlatch_sfb1 10 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 149.7 mV below 4nU_T 172.6 mV
- pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -49.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 10 nA ff 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -98.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 162.2 mV below 4nU_T 171.0 mV
- pvt stscl_dlatch_sfb1 10 nA fs 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -104.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 10 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 142.2 mV below 4nU_T 173.3 mV
- pvt stscl_dlatch_sfb2 10 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 155.5 mV below 4nU_T 172.6 mV
- pvt stscl_dlatch_sfb2 10 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 149.8 mV below 4nU_T 172.6 mV
- pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -49.3 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 10 nA ff 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -98.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 162.2 mV below 4nU_T 171.0 mV
- pvt stscl_dlatch_sfb2 10 nA fs 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -104.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 10 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 142.4 mV below 4nU_T 173.3 mV
- pvt stscl_dlatch_sfb4 10 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 155.4 mV below 4nU_T 172.6 mV
- pvt stscl_dlatch_sfb4 10 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 149.7 mV below 4nU_T 172.6 mV
- pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -49.3 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 10 nA ff 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -98.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 10 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 162.1 mV below 4nU_T 171.0 mV
- pvt stscl_dlatch_sfb4 10 nA fs 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -104.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 10 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 142.4 mV below 4nU_T 173.3 mV
- pvt stscl_dff_sfb1 10 nA tt 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 152.9 mV below 4nU_T 172.6 mV
- pvt stscl_dff_sfb1 10 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 168.6 mV below 4nU_T 172.6 mV
- pvt stscl_dff_sfb1 10 nA ff 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +31.9 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 10 nA ff 125 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +84.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 10 nA sf 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 162.3 mV below 4nU_T 171.0 mV
- pvt stscl_dff_sfb1 10 nA fs 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +100.6 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 10 nA fs 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 140.4 mV below 4nU_T 173.3 mV
- pvt stscl_dff_sfb2 10 nA tt 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 152.9 mV below 4nU_T 172.6 mV
- pvt stscl_dff_sfb2 10 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 168.8 mV below 4nU_T 172.6 mV
- pvt stscl_dff_sfb2 10 nA ff 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +31.9 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 10 nA ff 125 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +84.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 10 nA sf 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 162.3 mV below 4nU_T 171.0 mV
- pvt stscl_dff_sfb2 10 nA fs 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +100.6 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 10 nA fs 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 140.5 mV below 4nU_T 173.3 mV
- pvt stscl_dff_sfb4 10 nA tt 125 C 0.6 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 152.9 mV below 4nU_T 172.6 mV
- pvt stscl_dff_sfb4 10 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 168.7 mV below 4nU_T 172.6 mV
- pvt stscl_dff_sfb4 10 nA ff 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +31.9 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 10 nA ff 125 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +84.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 10 nA sf 125 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 162.2 mV below 4nU_T 171.0 mV
- pvt stscl_dff_sfb4 10 nA fs 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +100.6 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 10 nA fs 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 140.5 mV below 4nU_T 173.3 mV
- pvt stscl_buf 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 125.9 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 157.3 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 139.6 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 168.7 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 98.6 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 133.5 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 171.2 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 181.3 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA fs 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 167.1 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA fs 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 187.6 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 75.3 mV outside V_SW 210 mV +-10%
- pvt stscl_buf 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 118.2 mV outside V_SW 210 mV +-10%
- pvt stscl_buf_sfb1 1 nA tt 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 136.7 mV below 4nU_T 155.2 mV
- pvt stscl_buf_sfb1 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 44.8 mV below 4nU_T 174.3 mV
- pvt stscl_buf_sfb1 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 74.7 mV below 4nU_T 174.3 mV
- pvt stscl_buf_sfb1 1 nA ss 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 135.1 mV below 4nU_T 170.8 mV
- pvt stscl_buf_sfb1 1 nA ss 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 157.6 mV below 4nU_T 170.8 mV
- pvt stscl_buf_sfb1 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 49.8 mV below 4nU_T 156.5 mV
- pvt stscl_buf_sfb1 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 85.3 mV below 4nU_T 156.5 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 28.0 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 49.2 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb1 1 nA ff 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 164.7 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 112.0 mV below 4nU_T 172.5 mV
- pvt stscl_buf_sfb1 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 134.4 mV below 4nU_T 172.5 mV
- pvt stscl_buf_sfb1 1 nA fs 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 77.2 mV below 4nU_T 155.8 mV
- pvt stscl_buf_sfb1 1 nA fs 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 116.6 mV below 4nU_T 155.8 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 19.9 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 38.3 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb1 1 nA fs 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 165.7 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb2 1 nA tt 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 136.9 mV below 4nU_T 155.2 mV
- pvt stscl_buf_sfb2 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 44.9 mV below 4nU_T 174.3 mV
- pvt stscl_buf_sfb2 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 74.8 mV below 4nU_T 174.3 mV
- pvt stscl_buf_sfb2 1 nA ss 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 135.3 mV below 4nU_T 170.8 mV
- pvt stscl_buf_sfb2 1 nA ss 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 157.8 mV below 4nU_T 170.8 mV
- pvt stscl_buf_sfb2 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 49.8 mV below 4nU_T 156.5 mV
- pvt stscl_buf_sfb2 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 85.4 mV below 4nU_T 156.5 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 28.0 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 49.3 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb2 1 nA ff 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 165.2 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 112.2 mV below 4nU_T 172.5 mV
- pvt stscl_buf_sfb2 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 134.7 mV below 4nU_T 172.5 mV
- pvt stscl_buf_sfb2 1 nA fs 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 77.2 mV below 4nU_T 155.8 mV
- pvt stscl_buf_sfb2 1 nA fs 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 116.7 mV below 4nU_T 155.8 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 20.0 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 38.4 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb2 1 nA fs 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 166.1 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb4 1 nA tt 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 136.9 mV below 4nU_T 155.2 mV
- pvt stscl_buf_sfb4 1 nA tt 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 44.9 mV below 4nU_T 174.3 mV
- pvt stscl_buf_sfb4 1 nA tt 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 74.9 mV below 4nU_T 174.3 mV
- pvt stscl_buf_sfb4 1 nA ss 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 135.3 mV below 4nU_T 170.8 mV
- pvt stscl_buf_sfb4 1 nA ss 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 158.0 mV below 4nU_T 170.8 mV
- pvt stscl_buf_sfb4 1 nA ff 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 49.8 mV below 4nU_T 156.5 mV
- pvt stscl_buf_sfb4 1 nA ff 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 85.5 mV below 4nU_T 156.5 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 28.0 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 49.3 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb4 1 nA ff 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 165.5 mV below 4nU_T 176.0 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 112.3 mV below 4nU_T 172.5 mV
- pvt stscl_buf_sfb4 1 nA sf 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 134.8 mV below 4nU_T 172.5 mV
- pvt stscl_buf_sfb4 1 nA fs 85 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 77.3 mV below 4nU_T 155.8 mV
- pvt stscl_buf_sfb4 1 nA fs 85 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 116.8 mV below 4nU_T 155.8 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.6 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 20.0 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 0.7 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 38.4 mV below 4nU_T 175.2 mV
- pvt stscl_buf_sfb4 1 nA fs 125 C 1.2 V: swing (2 failed checks); e.g. vector 0 (A=0): swing: |Z - Z_N| = 166.5 mV below 4nU_T 175.2 mV
- pvt stscl_mux2 1 nA tt 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 175.4 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA tt 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 187.7 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA tt 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 86.9 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA tt 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 123.8 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA tt 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 182.6 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA ss 125 C 0.6 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 171.5 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA ss 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 184.8 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA ff 85 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 102.3 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA ff 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 139.5 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 62.3 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 96.6 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA ff 125 C 1.2 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 183.4 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 184.9 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 148.8 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 163.6 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 188.4 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA fs 85 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 134.3 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA fs 85 C 0.7 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 163.9 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.6 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 43.7 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 78.7 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2 1 nA fs 125 C 1.2 V: swing (12 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 187.2 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA tt 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 161.2 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA tt 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 176.8 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 64.9 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 100.9 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA tt 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 182.6 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA ss 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 155.2 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 171.9 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 79.6 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 119.1 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 44.2 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 74.0 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 171.6 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 184.9 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 131.4 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 149.0 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 188.4 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA fs 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 111.9 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA fs 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 146.6 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 30.0 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 57.6 mV outside V_SW 210 mV +-10%
- pvt stscl_xor2 1 nA fs 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 175.0 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA tt 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 176.2 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA tt 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 188.4 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 127.5 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 159.0 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA ss 125 C 0.6 V: swing (3 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 172.1 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA ss 125 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 185.3 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 140.7 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA ff 85 C 0.7 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 169.7 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 100.5 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 135.5 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA ff 125 C 1.2 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 183.6 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.6 V: swing (7 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 172.8 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA sf 125 C 0.7 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 182.9 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA fs 85 C 0.6 V: swing (6 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.1 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA fs 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 188.6 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 76.6 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 119.9 mV outside V_SW 210 mV +-10%
- pvt stscl_and2 1 nA fs 125 C 1.2 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 187.8 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA tt 85 C 0.6 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 170.9 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA tt 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 185.6 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA tt 125 C 0.6 V: function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.6 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA tt 125 C 0.7 V: function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -80.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA tt 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 177.1 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA ss 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 167.2 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA ss 125 C 0.7 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 182.7 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA ff 27 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 188.4 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 0.6 V: function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -41.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA ff 85 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 124.0 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA ff 85 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 186.4 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA ff 125 C 0.6 V: function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA ff 125 C 0.7 V: function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -25.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA ff 125 C 1.2 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 179.6 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 180.8 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 129.8 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 0.7 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 151.7 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 184.7 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA fs 85 C 0.6 V: swing (32 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 124.4 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA fs 85 C 0.7 V: swing (24 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 158.4 mV outside V_SW 210 mV +-10%
- pvt stscl_dlatch 1 nA fs 125 C 0.6 V: function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA fs 125 C 0.7 V: function, swing (36 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -23.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch 1 nA fs 125 C 1.2 V: swing (20 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 185.5 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA tt 85 C 0.6 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 163.2 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA tt 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 181.9 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA tt 125 C 0.6 V: function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +13.7 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA tt 125 C 0.7 V: function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +63.7 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA tt 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 187.7 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA ss 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 157.6 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA ss 125 C 0.7 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 178.1 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA ff 27 C 0.6 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 187.8 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA ff 85 C 0.6 V: function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +29.2 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA ff 85 C 0.7 V: function, swing, settled (47 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +33.5 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA ff 85 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 185.5 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA ff 125 C 0.6 V: function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.2 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA ff 125 C 0.7 V: function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +15.5 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA ff 125 C 1.2 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 172.7 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA sf 85 C 0.6 V: swing (14 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 189.0 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.6 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 97.1 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 131.9 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA sf 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 183.7 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA fs 85 C 0.6 V: function, swing, settled (48 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +70.4 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA fs 85 C 0.7 V: swing (36 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 147.6 mV outside V_SW 210 mV +-10%
- pvt stscl_dff 1 nA fs 125 C 0.6 V: function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.3 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA fs 125 C 0.7 V: function, swing (44 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +14.8 mV) but the Verilog model gives 0
- pvt stscl_dff 1 nA fs 125 C 1.2 V: swing (23 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 181.6 mV outside V_SW 210 mV +-10%
- pvt stscl_mux2_sfb1 1 nA tt 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.2 mV below 4nU_T 155.2 mV
- pvt stscl_mux2_sfb1 1 nA tt 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 132.6 mV below 4nU_T 155.2 mV
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 24.8 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb1 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 45.1 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb1 1 nA tt 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 156.6 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb1 1 nA ss 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 101.3 mV below 4nU_T 170.8 mV
- pvt stscl_mux2_sfb1 1 nA ss 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 129.0 mV below 4nU_T 170.8 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 28.0 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 53.8 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb1 1 nA ff 85 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 153.6 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 14.8 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 27.6 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb1 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 137.5 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb1 1 nA sf 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 150.5 mV below 4nU_T 153.6 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 78.7 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.1 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb1 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 166.5 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb1 1 nA fs 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 47.2 mV below 4nU_T 155.8 mV
- pvt stscl_mux2_sfb1 1 nA fs 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 81.3 mV below 4nU_T 155.8 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 10.3 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 20.8 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb1 1 nA fs 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 137.1 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb2 1 nA tt 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.3 mV below 4nU_T 155.2 mV
- pvt stscl_mux2_sfb2 1 nA tt 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 132.7 mV below 4nU_T 155.2 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 24.8 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 45.2 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb2 1 nA tt 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 156.9 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb2 1 nA ss 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 101.4 mV below 4nU_T 170.8 mV
- pvt stscl_mux2_sfb2 1 nA ss 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 129.1 mV below 4nU_T 170.8 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 28.0 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 53.8 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb2 1 nA ff 85 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 153.9 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 14.8 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 27.6 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb2 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 137.9 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb2 1 nA sf 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 150.6 mV below 4nU_T 153.6 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 78.8 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.3 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 166.8 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb2 1 nA fs 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 47.2 mV below 4nU_T 155.8 mV
- pvt stscl_mux2_sfb2 1 nA fs 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 81.4 mV below 4nU_T 155.8 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 10.4 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 20.8 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb2 1 nA fs 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 137.4 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb4 1 nA tt 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.3 mV below 4nU_T 155.2 mV
- pvt stscl_mux2_sfb4 1 nA tt 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 132.8 mV below 4nU_T 155.2 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 24.8 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 45.2 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb4 1 nA tt 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 157.2 mV below 4nU_T 174.3 mV
- pvt stscl_mux2_sfb4 1 nA ss 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 101.4 mV below 4nU_T 170.8 mV
- pvt stscl_mux2_sfb4 1 nA ss 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 129.2 mV below 4nU_T 170.8 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 28.0 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 53.9 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb4 1 nA ff 85 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 154.2 mV below 4nU_T 156.5 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 14.8 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 27.6 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb4 1 nA ff 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 138.2 mV below 4nU_T 176.0 mV
- pvt stscl_mux2_sfb4 1 nA sf 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 150.7 mV below 4nU_T 153.6 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 78.8 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 103.4 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 2 (A=0 B=1 S=0): swing: |Z - Z_N| = 167.1 mV below 4nU_T 172.5 mV
- pvt stscl_mux2_sfb4 1 nA fs 85 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 47.2 mV below 4nU_T 155.8 mV
- pvt stscl_mux2_sfb4 1 nA fs 85 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 81.5 mV below 4nU_T 155.8 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.6 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 10.4 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 0.7 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 20.8 mV below 4nU_T 175.2 mV
- pvt stscl_mux2_sfb4 1 nA fs 125 C 1.2 V: swing (8 failed checks); e.g. vector 0 (A=0 B=0 S=0): swing: |Z - Z_N| = 137.8 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb1 1 nA tt 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.3 mV below 4nU_T 155.2 mV
- pvt stscl_xor2_sfb1 1 nA tt 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 113.1 mV below 4nU_T 155.2 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 16.7 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 31.6 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb1 1 nA tt 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 139.6 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb1 1 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 79.7 mV below 4nU_T 170.8 mV
- pvt stscl_xor2_sfb1 1 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 108.4 mV below 4nU_T 170.8 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 19.1 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 38.7 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb1 1 nA ff 85 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 153.6 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 9.8 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 18.6 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb1 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 117.9 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb1 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 134.4 mV below 4nU_T 153.6 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 59.4 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.5 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb1 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 166.5 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb1 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 33.4 mV below 4nU_T 155.8 mV
- pvt stscl_xor2_sfb1 1 nA fs 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 61.8 mV below 4nU_T 155.8 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 6.8 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 13.9 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb1 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 116.9 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb2 1 nA tt 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.4 mV below 4nU_T 155.2 mV
- pvt stscl_xor2_sfb2 1 nA tt 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 113.2 mV below 4nU_T 155.2 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 16.8 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 31.7 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb2 1 nA tt 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 139.9 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb2 1 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 79.7 mV below 4nU_T 170.8 mV
- pvt stscl_xor2_sfb2 1 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 108.5 mV below 4nU_T 170.8 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 19.1 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 38.7 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb2 1 nA ff 85 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 153.9 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 9.8 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 18.6 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb2 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 118.2 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb2 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 134.5 mV below 4nU_T 153.6 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 59.4 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.6 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 166.8 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb2 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 33.4 mV below 4nU_T 155.8 mV
- pvt stscl_xor2_sfb2 1 nA fs 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 61.9 mV below 4nU_T 155.8 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 6.8 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 14.0 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 117.1 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb4 1 nA tt 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.4 mV below 4nU_T 155.2 mV
- pvt stscl_xor2_sfb4 1 nA tt 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 113.3 mV below 4nU_T 155.2 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 16.8 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 31.7 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb4 1 nA tt 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 140.2 mV below 4nU_T 174.3 mV
- pvt stscl_xor2_sfb4 1 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 79.8 mV below 4nU_T 170.8 mV
- pvt stscl_xor2_sfb4 1 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 108.6 mV below 4nU_T 170.8 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 19.1 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 38.7 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb4 1 nA ff 85 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 154.2 mV below 4nU_T 156.5 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 9.8 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 18.7 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb4 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 118.4 mV below 4nU_T 176.0 mV
- pvt stscl_xor2_sfb4 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 134.5 mV below 4nU_T 153.6 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 59.5 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 82.7 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 167.1 mV below 4nU_T 172.5 mV
- pvt stscl_xor2_sfb4 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 33.4 mV below 4nU_T 155.8 mV
- pvt stscl_xor2_sfb4 1 nA fs 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 61.9 mV below 4nU_T 155.8 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 6.8 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 14.0 mV below 4nU_T 175.2 mV
- pvt stscl_xor2_sfb4 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 117.4 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb1 1 nA tt 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 137.8 mV below 4nU_T 155.2 mV
- pvt stscl_and2_sfb1 1 nA tt 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 133.8 mV below 4nU_T 155.2 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 45.6 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 75.8 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb1 1 nA tt 125 C 1.2 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 158.4 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb1 1 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 136.7 mV below 4nU_T 170.8 mV
- pvt stscl_and2_sfb1 1 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 159.2 mV below 4nU_T 170.8 mV
- pvt stscl_and2_sfb1 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 50.4 mV below 4nU_T 156.5 mV
- pvt stscl_and2_sfb1 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 86.2 mV below 4nU_T 156.5 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 28.7 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 50.3 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb1 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 166.5 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb1 1 nA sf 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 152.2 mV below 4nU_T 153.6 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 113.4 mV below 4nU_T 172.5 mV
- pvt stscl_and2_sfb1 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 135.9 mV below 4nU_T 172.5 mV
- pvt stscl_and2_sfb1 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 78.0 mV below 4nU_T 155.8 mV
- pvt stscl_and2_sfb1 1 nA fs 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 117.6 mV below 4nU_T 155.8 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 20.4 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 39.0 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb1 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 167.4 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb2 1 nA tt 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 137.9 mV below 4nU_T 155.2 mV
- pvt stscl_and2_sfb2 1 nA tt 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 133.9 mV below 4nU_T 155.2 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 45.6 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 75.9 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb2 1 nA tt 125 C 1.2 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 158.7 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb2 1 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 136.9 mV below 4nU_T 170.8 mV
- pvt stscl_and2_sfb2 1 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 159.4 mV below 4nU_T 170.8 mV
- pvt stscl_and2_sfb2 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 50.4 mV below 4nU_T 156.5 mV
- pvt stscl_and2_sfb2 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 86.3 mV below 4nU_T 156.5 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 28.7 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 50.4 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb2 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 167.0 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb2 1 nA sf 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 152.2 mV below 4nU_T 153.6 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 113.6 mV below 4nU_T 172.5 mV
- pvt stscl_and2_sfb2 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 136.2 mV below 4nU_T 172.5 mV
- pvt stscl_and2_sfb2 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 78.0 mV below 4nU_T 155.8 mV
- pvt stscl_and2_sfb2 1 nA fs 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 117.7 mV below 4nU_T 155.8 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 20.4 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 39.1 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb2 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 167.8 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb4 1 nA tt 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 138.0 mV below 4nU_T 155.2 mV
- pvt stscl_and2_sfb4 1 nA tt 85 C 0.7 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 134.0 mV below 4nU_T 155.2 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 45.6 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 76.0 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb4 1 nA tt 125 C 1.2 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 159.1 mV below 4nU_T 174.3 mV
- pvt stscl_and2_sfb4 1 nA ss 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 137.0 mV below 4nU_T 170.8 mV
- pvt stscl_and2_sfb4 1 nA ss 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 159.6 mV below 4nU_T 170.8 mV
- pvt stscl_and2_sfb4 1 nA ff 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 50.5 mV below 4nU_T 156.5 mV
- pvt stscl_and2_sfb4 1 nA ff 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 86.4 mV below 4nU_T 156.5 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 28.8 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 50.5 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb4 1 nA ff 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 167.4 mV below 4nU_T 176.0 mV
- pvt stscl_and2_sfb4 1 nA sf 85 C 0.6 V: swing (2 failed checks); e.g. vector 2 (A=1 B=0): swing: |Z - Z_N| = 152.3 mV below 4nU_T 153.6 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 113.7 mV below 4nU_T 172.5 mV
- pvt stscl_and2_sfb4 1 nA sf 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 136.4 mV below 4nU_T 172.5 mV
- pvt stscl_and2_sfb4 1 nA fs 85 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 78.1 mV below 4nU_T 155.8 mV
- pvt stscl_and2_sfb4 1 nA fs 85 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 117.8 mV below 4nU_T 155.8 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.6 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 20.4 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 0.7 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 39.1 mV below 4nU_T 175.2 mV
- pvt stscl_and2_sfb4 1 nA fs 125 C 1.2 V: swing (4 failed checks); e.g. vector 0 (A=0 B=0): swing: |Z - Z_N| = 168.2 mV below 4nU_T 175.2 mV
- pvt stscl_dlatch_sfb1 1 nA tt 85 C 0.6 V: function, swing, settled (26 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.3 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA tt 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 144.6 mV below 4nU_T 155.2 mV
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA tt 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 167.3 mV below 4nU_T 174.3 mV
- pvt stscl_dlatch_sfb1 1 nA ss 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -103.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA ss 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 140.3 mV below 4nU_T 170.8 mV
- pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -12.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA ff 85 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -33.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.4 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 148.0 mV below 4nU_T 176.0 mV
- pvt stscl_dlatch_sfb1 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 136.4 mV below 4nU_T 153.6 mV
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -52.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -95.4 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 169.8 mV below 4nU_T 172.5 mV
- pvt stscl_dlatch_sfb1 1 nA fs 85 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -31.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA fs 85 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -81.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb1 1 nA fs 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 149.9 mV below 4nU_T 175.2 mV
- pvt stscl_dlatch_sfb2 1 nA tt 85 C 0.6 V: function, swing, settled (26 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -99.6 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA tt 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 144.8 mV below 4nU_T 155.2 mV
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA tt 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 167.7 mV below 4nU_T 174.3 mV
- pvt stscl_dlatch_sfb2 1 nA ss 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -103.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA ss 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 140.5 mV below 4nU_T 170.8 mV
- pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -12.7 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA ff 85 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -33.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.4 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 148.4 mV below 4nU_T 176.0 mV
- pvt stscl_dlatch_sfb2 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 136.5 mV below 4nU_T 153.6 mV
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -52.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -95.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 170.1 mV below 4nU_T 172.5 mV
- pvt stscl_dlatch_sfb2 1 nA fs 85 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -31.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA fs 85 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -81.3 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb2 1 nA fs 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 150.3 mV below 4nU_T 175.2 mV
- pvt stscl_dlatch_sfb4 1 nA tt 85 C 0.6 V: function, swing, settled (26 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -100.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA tt 85 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 144.9 mV below 4nU_T 155.2 mV
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -10.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -22.6 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA tt 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 168.0 mV below 4nU_T 174.3 mV
- pvt stscl_dlatch_sfb4 1 nA ss 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -103.3 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA ss 125 C 0.7 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 140.6 mV below 4nU_T 170.8 mV
- pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -12.8 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA ff 85 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -33.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.4 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.5 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA ff 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 148.8 mV below 4nU_T 176.0 mV
- pvt stscl_dlatch_sfb4 1 nA sf 85 C 0.6 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 136.5 mV below 4nU_T 153.6 mV
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -52.1 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -95.6 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA sf 125 C 1.2 V: swing (4 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): swing: |Q - Q_N| = 170.4 mV below 4nU_T 172.5 mV
- pvt stscl_dlatch_sfb4 1 nA fs 85 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -31.2 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA fs 85 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -81.4 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.6 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -6.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 0.7 V: function, swing (20 failed checks); e.g. vector 5 (D changed after the edge: Q holds 1): function: Q = 0 (ngspice, -11.0 mV) but the Verilog model gives 1
- pvt stscl_dlatch_sfb4 1 nA fs 125 C 1.2 V: swing (16 failed checks); e.g. vector 0 (transparent): swing: |Q - Q_N| = 150.6 mV below 4nU_T 175.2 mV
- pvt stscl_dff_sfb1 1 nA tt 85 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +97.5 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA tt 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 137.6 mV below 4nU_T 155.2 mV
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.7 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA tt 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA tt 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 161.5 mV below 4nU_T 174.3 mV
- pvt stscl_dff_sfb1 1 nA ss 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +92.5 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ss 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 132.9 mV below 4nU_T 170.8 mV
- pvt stscl_dff_sfb1 1 nA ff 85 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +9.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 85 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +17.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 85 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 155.8 mV below 4nU_T 156.5 mV
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA ff 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 135.5 mV below 4nU_T 176.0 mV
- pvt stscl_dff_sfb1 1 nA sf 85 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 151.0 mV below 4nU_T 153.6 mV
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +21.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA sf 125 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +65.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA sf 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 166.9 mV below 4nU_T 172.5 mV
- pvt stscl_dff_sfb1 1 nA fs 85 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +20.8 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 85 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +68.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb1 1 nA fs 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 143.4 mV below 4nU_T 175.2 mV
- pvt stscl_dff_sfb2 1 nA tt 85 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +97.6 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA tt 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 137.7 mV below 4nU_T 155.2 mV
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.7 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA tt 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA tt 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 161.9 mV below 4nU_T 174.3 mV
- pvt stscl_dff_sfb2 1 nA ss 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +92.6 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ss 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 133.0 mV below 4nU_T 170.8 mV
- pvt stscl_dff_sfb2 1 nA ff 85 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +9.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 85 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +17.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 85 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 156.1 mV below 4nU_T 156.5 mV
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA ff 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 135.9 mV below 4nU_T 176.0 mV
- pvt stscl_dff_sfb2 1 nA sf 85 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 151.1 mV below 4nU_T 153.6 mV
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +21.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA sf 125 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +65.2 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA sf 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 167.3 mV below 4nU_T 172.5 mV
- pvt stscl_dff_sfb2 1 nA fs 85 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +20.8 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 85 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +68.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb2 1 nA fs 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 143.8 mV below 4nU_T 175.2 mV
- pvt stscl_dff_sfb4 1 nA tt 85 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +97.7 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA tt 85 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 137.8 mV below 4nU_T 155.2 mV
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +4.7 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA tt 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +24.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA tt 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 162.2 mV below 4nU_T 174.3 mV
- pvt stscl_dff_sfb4 1 nA ss 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +92.6 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ss 125 C 0.7 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 133.1 mV below 4nU_T 170.8 mV
- pvt stscl_dff_sfb4 1 nA ff 85 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +9.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 85 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +17.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 85 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 156.5 mV below 4nU_T 156.5 mV
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA ff 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 136.2 mV below 4nU_T 176.0 mV
- pvt stscl_dff_sfb4 1 nA sf 85 C 0.6 V: swing (8 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): swing: |Q - Q_N| = 151.2 mV below 4nU_T 153.6 mV
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +21.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA sf 125 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +65.3 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA sf 125 C 1.2 V: swing (5 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): swing: |Q - Q_N| = 167.6 mV below 4nU_T 172.5 mV
- pvt stscl_dff_sfb4 1 nA fs 85 C 0.6 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +20.8 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 85 C 0.7 V: function, swing (23 failed checks); e.g. vector 5 (CK low, master tracks D: Q holds 0): function: Q = 1 (ngspice, +68.1 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.6 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +1.4 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 125 C 0.7 V: function, swing (26 failed checks); e.g. vector 2 (D changed after the rising edge: Q holds 0): function: Q = 1 (ngspice, +5.0 mV) but the Verilog model gives 0
- pvt stscl_dff_sfb4 1 nA fs 125 C 1.2 V: swing (18 failed checks); e.g. vector 1 (rising edge: Q = 0): swing: |Q - Q_N| = 144.1 mV below 4nU_T 175.2 mV
- pvt stscl_to_cmos 1 nA ff 125 C 0.6 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +597.2 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 125 C 0.7 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +693.7 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA ff 125 C 1.2 V: function (1 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +1087.4 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA sf 125 C 1.2 V: function, swing (2 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +868.2 mV) but the Verilog model gives 0
- pvt stscl_to_cmos 1 nA fs 125 C 0.6 V: function, swing (2 failed checks); e.g. vector 0 (A=0): function: Y = 1 (ngspice, +354.9 mV) but the Verilog model gives 0

2082 of 2730 points pass; 412 s on 8 ngspice workers (1.2 worker-seconds per point).
