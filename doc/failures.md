# Design failures

Each entry gives what failed, its cause and its fix, in the order met.

## 1. VCMI from a plain divider moved the response

A prototype run of the whole filter, with every switch and capacitor as built and the OTAs, bias and clocks as throwaway behavioural stand-ins (tt, 120 clock periods), gave 17.20 dB of attenuation at 30 kHz with an ideal VCMI. With VCMI from a 500 kohm / 500 kohm divider on VCM and 20 pF of decoupling, as the plan drew it, VCMI rippled 8.2 mVpp and the attenuation fell to 12.27 dB, under the specification's 15 dB.

Cause: every branch capacitor moves its charge C (Vk - VCM) through VCMI once a period, about 1.5 uS times the signal in all, and VCMI is every OTA's reference, so the divider's impedance closes an extra loop around the filter.

Fix: VCMI is buffered in the bias block.
