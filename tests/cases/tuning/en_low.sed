# expect no kick_common_ns kick_amplitude_ns
# EN rises at 1 s, long after every record ends. The restart record would then give EN a falling
# time before its rising one, so its own EN waveform is dropped and EN stays low there too.
s/^\.param ten=10n$/.param ten=1/
/^alter @ven\[pwl\]/d

# A clamped tank needs no fine step, so the records take steps of up to 200 ps.
s/^\( *tran 20p [0-9]*n 0\) 20p$/\1 200p/
