"""madbulkref's own measurement code: transient measures, post scripts and the trim picker.

measures: reads a transient trace and applies the window check of the architecture,
section "Benches" (VREF's last 20 us within 0.570 to 0.630 V, under 1 mV peak to peak).
picker: box TC and the trim-code picker of the architecture, section "Model and picker".
post: the post scripts that print the transient benches' figures.
"""
