<!-- a stand-in for the part that make trim-steps writes -->

### Trim code changes under load

tt_27:

| Change | Start (V) | Final (V) | Past the final value (mV) | Dip (mV) | 1% settling (us) | Lowest (V) | Highest (V) |
|---|---|---|---|---|---|---|---|
| 0 to 15 | 1.2012 | 1.5043 | 0.68 | 31.66 | 0.236 | 1.1695 | 1.5049 |
