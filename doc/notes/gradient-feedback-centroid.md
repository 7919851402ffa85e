# gradient: the feedback legs sat off the ladders' centroid

**Seen.** The gradient bench, on the drawn core of the first landing, gave a largest change of
0.153 % FS in the model's code-error curve under a sheet-resistance gradient of 1 %/mm along the
row, against 0.03 % FS for the gradient_code_error row. Along y it gave 0.00002 % FS. The figure
comes from `signoff sim signoff/multiplier.toml gradient --corner tt`, with the model's element
values from the extracted core. At ss_hot, ss_cold and ff_cold it reads 0.1527 to 0.1537 % FS.

**Cause.** The gain of each side is the ratio of its feedback leg to its ladder. The feedback legs
were drawn at one end of the row (their centres at 88.6 and 119.7 um), while the legs'
bit-weighted centres are at 256.3 um (P) and 258.4 um (N). A gradient along x then scales the
feedback legs apart from the ladder they are matched to.

**Fix.** The two bodies of each feedback and termination leg are drawn at mirrored places about
the row's centre, where the MSB pair sits. Each such leg's centre is now at 233.4 um, against its
ladder's bit-weighted centre at 231.8 um (P) and 233.5 um (N). The same bench on the redrawn core
gives 0.012 % FS at tt (clean-clone CI run of e8edcd9).
