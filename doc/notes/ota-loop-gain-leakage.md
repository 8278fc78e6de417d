# Loop gain below 1 kHz

The loop gain from the double injection at the OTA inputs falls below about 1 kHz although the instrumentation inductors on the summing nodes are open there. The off summing-plate switches and the OTA gates load the floating summing nodes with a conductance of the order of 1 nS, which at 85 C turns the capacitive feedback into a resistive one at low frequency (at ff_hot and the slow speed the loop gain is 49 dB at 100 Hz and 60.7 dB at 1 kHz). A 160 ns amplify phase never sees this, so ota_ac and ota_unity_ac print the largest loop gain between 100 Hz and 100 kHz, which lies between the leakage corner and the OTA's dominant pole. The sign check uses the real part of the loop gain at 1 kHz.
