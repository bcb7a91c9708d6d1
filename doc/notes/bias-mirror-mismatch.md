# Mismatch of the I_rep and I_m mirrors

The first cut of `sesvat_bias` used 5/4 um PMOS mirror fingers and a 5.56 uA I_rep diode branch. Over 30 mismatch samples at tt, I_m to mrep against I_m to mref spread by 0.33% sigma, and I_rep against ibias by 0.94% sigma. The aim was 0.3% for the I_m pair and about 0.5% for I_rep.

The I_rep spread came mostly from the small PMOS diode (five fingers) and its NMOS leg. In strong inversion the current mismatch of a mirror scales as 1/(L·sqrt(I)) at a fixed overdrive, so we lengthened the devices rather than widening them:

- PMOS fingers went to 7.5/6 um and NMOS fingers to 4/16 um, at the same current density.
- The I_rep diode branch was doubled to 11.1 uA (ten diode fingers, fifty output fingers), which costs 5.6 uA of supply.

The pair now spreads by 0.19 to 0.26% sigma and I_rep by 0.39 to 0.53% sigma over the five corners. Going to L = 8 um would bring the pair to 0.16%, but the mirror gates would then hold about 40 pF and the I_m outputs would take over 8 us to settle after enable, so we stopped at 6 um (5 us).

The start-up time proved too long in the whole circuit (see the note on the I_m start-up), so the PMOS fingers are now 5/4 um at the same W/L, with the I_m diode branch doubled. The I_rep diode branch went back to 5.6 uA to pay for it in supply current.
