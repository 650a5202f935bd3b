* ==========================================================================
* bonas.spice            BONAS switched-capacitor lowpass, top level
* ==========================================================================

.subckt bonas vdd vss inp inn outp outn vcm iref clk trim3 trim2 trim1 trim0

* --------------------------------------------------------------------------
* Clock, bias and amplifier
* --------------------------------------------------------------------------
xclk clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss clkgen
xbias iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn vbcm vcm vdd vss biasgen
xota sumn sump outp outn outp outn cmfb vss vbp vbpc vbnc vbn vbcm vcm
+ ph1 ph1b ph2 ph2b vdd vss ota

* --------------------------------------------------------------------------
* Capacitor arrays
* --------------------------------------------------------------------------
* C1 samples on its bottom plate, so the top plate alone sees the summing
* node. The positive input charges sump, the OTA's inverting input, whose
* feedback capacitor returns from outp, so the filter does not invert.
xcp y1p x1p sump outp y3p z3p vss carray
xcn y1n x1n sumn outn y3n z3n vss carray

* --------------------------------------------------------------------------
* Switches
* --------------------------------------------------------------------------
* sampling, ph1
xs1p inp x1p ph1 ph1b vdd vss tgate
xs1n inn x1n ph1 ph1b vdd vss tgate
xs3p y1p vcm ph1e ph1eb vdd vss tgate
xs3n y1n vcm ph1e ph1eb vdd vss tgate

* charge transfer, ph2
* The bottom plates of both C1 are joined rather than grounded, so only
* the differential charge moves and the input common mode drops out.
xs2 x1p x1n ph2 ph2b vdd vss tgate
xs4p y1p sump ph2e ph2eb vdd vss tgate
xs4n y1n sumn ph2e ph2eb vdd vss tgate

* damping capacitor across C2 in ph2, emptied in ph1
xs5p y3p sump ph2e ph2eb vdd vss tgate
xs5n y3n sumn ph2e ph2eb vdd vss tgate
xs6p z3p outp ph2 ph2b vdd vss tgate
xs6n z3n outn ph2 ph2b vdd vss tgate
xs7p y3p vcm ph1e ph1eb vdd vss tgate
xs7n y3n vcm ph1e ph1eb vdd vss tgate
xs8p z3p vcm ph1 ph1b vdd vss tgate
xs8n z3n vcm ph1 ph1b vdd vss tgate

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
cwsp sump vss 4f        ; estimate, summing node
cwsn sumn vss 4f        ; estimate, summing node
cwop outp vss 15f       ; estimate, output to the converter
cwon outn vss 15f       ; estimate, output to the converter
cwx1p x1p vss 6f        ; estimate
cwx1n x1n vss 6f        ; estimate
cwvcm vcm vss 20f       ; estimate, vcm runs to every reset switch

.ends bonas
