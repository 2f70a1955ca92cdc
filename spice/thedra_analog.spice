* THEDRA analog core with its loops opened

* Every loop that the stability bench breaks leaves through a pair of ports (driver side _D, load
* side _L); thedra_core joins each pair. Logic-side ports run at VDDL.
.subckt thedra_analog VDD VSS VDDL IBIAS VREF OUT
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 HS MSB T0 T1 T2 T3 T4 T5 FS CI CMPCLK COMP
+ AMP_D AMP_L OUTG_D OUTG_L DMPG_D DMPG_L SEGG_D SEGG_L MIRG_D MIRG_L VGP_D VGP_L

* level shifters up
xlb0 VDDL VDD VSS B0 b0h b0hb lshift_up
xlb1 VDDL VDD VSS B1 b1h b1hb lshift_up
xlb2 VDDL VDD VSS B2 b2h b2hb lshift_up
xlb3 VDDL VDD VSS B3 b3h b3hb lshift_up
xlb4 VDDL VDD VSS B4 b4h b4hb lshift_up
xlb5 VDDL VDD VSS B5 b5h b5hb lshift_up
xlb6 VDDL VDD VSS B6 b6h b6hb lshift_up
xlb7 VDDL VDD VSS B7 b7h b7hb lshift_up
xlb8 VDDL VDD VSS B8 b8h b8hb lshift_up
xlhs VDDL VDD VSS HS hsh hshb lshift_up
xlmsb VDDL VDD VSS MSB msbh msbhb lshift_up
xlt0 VDDL VDD VSS T0 t0h t0hb lshift_up
xlt1 VDDL VDD VSS T1 t1h t1hb lshift_up
xlt2 VDDL VDD VSS T2 t2h t2hb lshift_up
xlt3 VDDL VDD VSS T3 t3h t3hb lshift_up
xlt4 VDDL VDD VSS T4 t4h t4hb lshift_up
xlt5 VDDL VDD VSS T5 t5h t5hb lshift_up
xlfs VDDL VDD VSS FS fsh fshb lshift_up
xlci VDDL VDD VSS CI cih cihb lshift_up
xlclk VDDL VDD VSS CMPCLK clkh clkhb lshift_up

* level shifter down
xlcomp VDDL VDD VSS comph COMP lshift_down

* bias and unit array
xbias VDD VSS IBIAS dref VGP_D vbn vbp vswl refd bias
xarray VDD VSS VGP_L refd b0h b1h b2h b3h b4h b5h b6h b7h b8h b0hb b1hb b2hb b3hb b4hb b5hb b6hb b7hb b8hb
+ hsh hshb outl dmpl segd vswl array

* out line cascode
xota_out VDD VSS vbn vbp dref outl OUTG_D ota_n
xcasc_out VDD VGP_L outl OUTG_L sum casc_p

* dump line cascode
xota_dmp VDD VSS vbn vbp dref dmpl DMPG_D ota_n
xcasc_dmp VDD VGP_L dmpl DMPG_L VSS casc_p

* segment cascode
xota_seg VDD VSS vbn vbp dref segd SEGG_D ota_n
xcasc_seg VDD VGP_L segd SEGG_L mirin casc_p

* sink mirror and its cascode loop
xsink VDD VSS vbn vbp mirin d1 d2 MIRG_D MIRG_L sum msbh msbhb t0h t1h t2h t3h t4h t5h t0hb t1hb t2hb t3hb t4hb t5hb sink

* output amplifier and feedback
xamp VDD VSS vbn vbp VREF inn AMP_D outamp
xfb VDD VSS AMP_L OUT sum VREF fsh fshb cih cihb inn feedback

* comparator
xcmp VDD VSS AMP_L VREF clkh comph comparator
.ends thedra_analog
