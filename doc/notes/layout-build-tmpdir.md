# Layout build: two KLayout runs at once collided in the kit's PCell library

**Symptom.** The clean-clone `.ci/run` at commit 841b4a0 ended with ccia in SIGNOFF FAIL: every
row passed, but the planted fault ota_miller_decimal was "no catch", because its build (`make
layout`) failed with `FileNotFoundError: /tmp/ntap1_code_pre.py` inside the kit's PCell library.
The same configuration had passed whole in the working tree an hour before.

**Cause.** Sign-off plants the two ccia faults side by side, and both rebuild the layouts. The
kit's PCell library writes each PCell's preprocessed code to a fixed name in the temporary folder
(`tempfile.gettempdir()`, `/tmp` under sign-off), loads it and deletes it. Two KLayout processes
loading the library at once write, load and delete the same files, so one of them can find its
file already gone. Whether it happens depends on timing alone.

**Fix.** `make layout` and `make layout-png` give their KLayout runs a temporary folder of their
own (`mktemp -d`, removed at exit), so concurrent builds never share the library's files. Three
`make layout` runs started together with TMPDIR=/tmp all ended without error.
