# Model defaults

The model shipped A3 = -9.6e4 1/A^2 while the fit at tt gave -1.178e5, so IM3 from the
defaults read about 1.8 dB better than the transistors. Nothing tied the defaults to the fit.

Fix: the fitted defaults are written once, in the package `alabq_channel_fit` at the top of
`model/alabq_channel.sv`, and both modules take their defaults from it. The model bench
compares the package with its own fit and prints the worst difference as
`model.defaults_error_pct`, which the row `model_defaults` holds to 3% at tt. Q_SLOPE and
TRIM_CURVE are near zero, so each is judged by what it moves eight codes from the middle. The
bench writes the package of its own fit to `alabq_channel_fit.sv` in its run folder, so when the
row fails you copy that package over the one in the model.

With the old defaults the figure is 18.5% (A3). After the package was set to the tt fit of
`signoff sim signoff/alabq.toml model --corner tt --samples 0` at commit 7a0fcd2, the same
run gives 0.004%.
