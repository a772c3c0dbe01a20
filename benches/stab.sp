Argo-bandpass loop gains of the reference follower and the output buffer
.include benches/stab_ref.inc
.include benches/stab_buf.inc
.end
