# A tracking step in acquisition put off the 5 µs time-out

In acquisition the sequencer checked for a band-tracking step before the 5 µs time-out, and a hold after a tracking step counted its cycles but never ended on the time-out. A wake whose band kept stepping could therefore stay in acquisition past 500 cycles, for as long as the steps kept coming. The sequence bench (`tb_whelk_ctrl`) has a wake 17.5 % away that must search 500 cycles after its release. It passed with one re-release while its cold start read the plant's 30 ps step as r = 3171 against 3146. With the calibration of the failure note "tdc_cal: slips near simple fractions of the divided period", that cold start reads 3152, the wake took three re-releases, and the search came 571 cycles after the release, 243 of them held.

The time-out is now checked before a tracking step in acquisition, and a hold after a tracking step ends on it as acquisition does. The same wake searches 501 cycles after its release, 174 of them held in two re-releases.
