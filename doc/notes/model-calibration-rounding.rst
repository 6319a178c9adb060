model: calibration that rounds an element the wrong way
=======================================================

In the calibration range runs of the model bench at tt, ss and ff with four mismatch
samples each (``signoff sim signoff/rhinocal.toml model --corner tt,ss,ff -j 2``,
2026-12-25, model on block runs, extracted array), calibration left some figures
worse than the nominal weights of 31 did:

============================ ========================== ===========================
Run and case                 Nominal weights            After calibration
============================ ========================== ===========================
tt sample 3, 0.25 unit rms   DNL 0.39 LSB, all store 31 DNL 0.62 LSB, one stores 32
ss sample 2, 0.5 unit rms    INL 1.49 LSB, SNDR 56.7 dB INL 2.24 LSB, SNDR 54.5 dB
============================ ========================== ===========================

In tt sample 3 the largest element is 31.38 units, yet it stores 32. The controller
reads an element as CE plus the element's difference from CE, both from half-unit
searches that a comparator noise of about 0.08 LSB rms hardly dithers, so averaging
the repeated readings leaves an error of up to 0.24 unit (reading_error_units of the
runs), and the part that comes from CE is shared by every element. Only the whole
weight is kept, so an element within about a quarter unit of a half-unit step can be
stored on the far side, and its boundary step is then off by more than half an LSB.
Elements rounded the same way add their residuals along the switching order, which is
how the INL of ss sample 2 grew.

No fix has been made. The rows of the specification are not affected, since the drawn
array and the kit's matching keep every element within about 0.1 unit of 31, and every
model sample stores 31. The calibration range figure of the model bench reports the
effect in every run.
