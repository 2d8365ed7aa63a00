*-------------------------------------------------------------------------------
* hyad_pins.spice  pin defaults: pull-downs on the codes, a pull-up on QT0
*-------------------------------------------------------------------------------
* Hyad architecture, section 7.3; design review T4. Datasheet section 2 gives each pin's default.
*
* An open code or trim pin carries only the gates of its switches, and their leakage (2 to 500 pA,
* worst at ff 70 C) set it anywhere between the rails: F3 floated to 0.46 to 0.74 V and moved f0 by
* 20% at ss (design notes 52). Each pull is a small current source copied from the master bias (NB,
* gmF's DAC): open, the pin goes to its rail in triode; driven to the other rail, it draws the pull's
* current and no more. A current source, not a resistor: a resistor that outweighs 0.5 nA of leakage
* at every corner and draws at most 20 nA at 1.32 V would be a 66 Mohm polysilicon serpentine.
* F3..F0 and QT1 read 0 when open; QT0 reads 1, so an open trim is QT = 01, the nominal Q (T4: a
* pull-down there would give QT = 00 and Q x 0.91).
* With IBIAS open every pull is off and the pins float (datasheet, section 2).
.subckt hyad_pins VDD VSS NB F3 F2 F1 F0 QT1 QT0

*---- pull-downs: four master unit devices in series on NB, ~6 nA each ---------
* Half a unit's current (W/L 1/32 against the unit's 1/16): ten times the worst leakage, and under
* 20 nA from a pin held at 1.32 V (the long stack's drain conductance is low).
XDF3A  f3a   NB    f3b   VSS  sg13_lv_nmos  w=1u    l=8u           ; one master unit device
XDF3B  f3b   NB    f3c   VSS  sg13_lv_nmos  w=1u    l=8u
XDF3C  f3c   NB    f3d   VSS  sg13_lv_nmos  w=1u    l=8u
XDF3D  f3d   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XDF3   F3    NB    f3a   VSS  sg13_lv_nmos  w=1u    l=1u           ; holds the stack's top below NB

XDF2A  f2a   NB    f2b   VSS  sg13_lv_nmos  w=1u    l=8u
XDF2B  f2b   NB    f2c   VSS  sg13_lv_nmos  w=1u    l=8u
XDF2C  f2c   NB    f2d   VSS  sg13_lv_nmos  w=1u    l=8u
XDF2D  f2d   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XDF2   F2    NB    f2a   VSS  sg13_lv_nmos  w=1u    l=1u

XDF1A  f1a   NB    f1b   VSS  sg13_lv_nmos  w=1u    l=8u
XDF1B  f1b   NB    f1c   VSS  sg13_lv_nmos  w=1u    l=8u
XDF1C  f1c   NB    f1d   VSS  sg13_lv_nmos  w=1u    l=8u
XDF1D  f1d   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XDF1   F1    NB    f1a   VSS  sg13_lv_nmos  w=1u    l=1u

XDF0A  f0a   NB    f0b   VSS  sg13_lv_nmos  w=1u    l=8u
XDF0B  f0b   NB    f0c   VSS  sg13_lv_nmos  w=1u    l=8u
XDF0C  f0c   NB    f0d   VSS  sg13_lv_nmos  w=1u    l=8u
XDF0D  f0d   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XDF0   F0    NB    f0a   VSS  sg13_lv_nmos  w=1u    l=1u

XDQ1A  q1a   NB    q1b   VSS  sg13_lv_nmos  w=1u    l=8u
XDQ1B  q1b   NB    q1c   VSS  sg13_lv_nmos  w=1u    l=8u
XDQ1C  q1c   NB    q1d   VSS  sg13_lv_nmos  w=1u    l=8u
XDQ1D  q1d   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XDQ1   QT1   NB    q1a   VSS  sg13_lv_nmos  w=1u    l=1u

*---- pull-up on QT0: the same sink into a PMOS diode, copied 1:1 --------------
XRQA   rqa   NB    rqb   VSS  sg13_lv_nmos  w=1u    l=8u           ; the pull-downs' stack, ~6 nA
XRQB   rqb   NB    rqc   VSS  sg13_lv_nmos  w=1u    l=8u
XRQC   rqc   NB    rqd   VSS  sg13_lv_nmos  w=1u    l=8u
XRQD   rqd   NB    VSS   VSS  sg13_lv_nmos  w=1u    l=8u
XRQ    GU    NB    rqa   VSS  sg13_lv_nmos  w=1u    l=1u
XGUA   GU    GU    gua   VDD  sg13_lv_pmos  w=1u    l=8u           ; PMOS diode, 16 um channel
XGUB   gua   GU    VDD   VDD  sg13_lv_pmos  w=1u    l=8u
XUQ0A  uq0   GU    VDD   VDD  sg13_lv_pmos  w=1u    l=8u           ; its copy: PMOS holds ~2%/V, so 1:1 at any Vsd
XUQ0B  QT0   GU    uq0   VDD  sg13_lv_pmos  w=1u    l=8u
.ends hyad_pins
