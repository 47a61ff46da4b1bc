# Unmet figures

| figure | target | measured now | where checked |
|---|---|---|---|
| `char__ss__sta_wns_setup_ns` ss setup slack at 100 MHz | >= 0 ns | -0.451 ns | `overrowlint char` |
