# Macro LVS: signoff refuses the wire-load estimates that the kit's netgen ignores

**Symptom.** With `ip/ccia.sp` itself as the macro's schematic, `signoff run signoff/macro.toml
--only lvs` failed before any matching: "the schematic holds ideal elements, which can't be
drawn: xwd1p, xwd1n, xwpb, xwcmc, xwnb and 3 more".

**Cause.** `ip/ccia.sp` carries eight wire loads between the blocks (5 and 10 fF) as the kit's
`cparasitic`, for the benches of `signoff/ccia.toml`, which simulate the blocks' own extractions
without the top-level wiring. The kit's netgen setup (`libs.tech/netgen/ihp-sg13g2_setup.tcl`)
lists `cparasitic` among the schematic cells that are not extractable and ignores that class,
but signoff's lvs refuses every ideal element in the schematic before netgen runs (its
documentation: "Ideal elements fail").

**Fix.** `make layout` writes `build/layout/ccia_lvs.sp`, which is `ip/ccia.sp` with the
`cparasitic` lines left out, and `signoff/macro.toml` names it as the macro's schematic; the
flat extraction carries the drawn wiring in their place. `ip/ccia.sp` and the benches of
`signoff/ccia.toml` keep the estimates. LVS then read "289 devices and 17 ports match". Whether
signoff should treat the kit's `cparasitic` as the kit's own netgen setup does is left to
signoff's maintainers; nothing in signoff was changed.
