# Bypass turn-on on the first extraction

On the first extraction of the core, the pedestal bench voided at ss_cold: the TG's PMOS turned on
0 ps after the bypass (tg_on_p not after bypass_on), where the schematic leaves 26 ps. The bypass
turned on 34 ps later than on the schematic. Its bootstrap's gate bus ran beside pass_gate, which
falls while the gate rises, and the on and on_b buses lay side by side over the bootstrap's width,
so both edges saw their coupling twice.

Fix: the bootstrap's gate bus sits beside the boosted plate (top), which rises with it, and vdd
separates on from on_b. The gap came back to 25.5 ps at ss_cold and 45.9 ps at tt on the
extraction (`signoff sim signoff/goush_core.toml pedestal --corner tt,ss_cold`), as on the
schematic. The gap itself is below the 50 ps of the plan on the schematic too, which is the clock
driver's to mend.
