# Common-mode loop could not be broken at the OTA outputs

**Symptom.** The stb bench breaks the loop at the OTA outputs, as the differential margin must
include the ripple loop's path. With the CMFB inside the OTA its sense devices sat on the OTA's
own output nodes, so a common-mode injection at the break measured only the weak outer path and
never the CMFB loop.

**Fix.** The CMFB (sense pairs and the mirror into the load replica) is a block of its own,
`cmfb`, placed beside the OTA in the top level. It senses outp and outn after the break and
drives the OTA's load line cmc, so both loops cross the break. The circuit itself is unchanged.
