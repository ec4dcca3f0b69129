# Phase detector: pass-transistor levels too weak at the slow corner

## Symptom

The first phase detector passed a precharged node onto the output inverter through a single pass transistor, an NMOS for up and a PMOS for dn. At ss, 1.14 V and 125 °C no output pulse crossed mid-supply, even with the reference leading by 200 ps.

## Cause

An NMOS passes a high level only to AVDD less one threshold with body effect, and a PMOS passes a low level only down to one threshold. At ss the up input node reached 0.60 V and the dn input node fell to 0.53 V. Charge sharing between the precharged node and the inverter gate took a further 0.25 V off the precharged node. Neither output inverter could switch on those levels.

## Fix

The pass transistors now sit in series with a device driven by the inverted input, so each output is set by a full-swing stack during a short window after its own edge and released by the other input's inverted level. The up node is pulled low by an NMOS pair (ref, then ref inverted) and the dn node is pulled high by a PMOS pair (fb inverted once, then twice). Both outputs now swing rail to rail at every corner.
