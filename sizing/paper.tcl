# ----------------------------------------------------------------------
# paper.tcl
# Stability and timing equations of the clamped mirror
# ----------------------------------------------------------------------

# Equations of Very Wide Range Tunable CMOS/Bipolar Current Mirrors with
# Voltage Clamped Input, first topology (Sections III-A, IV-A and VI).
# Node v2 is IN (capacitance cp), v1 is SRC (capacitance cpa). The
# amplifier gives gma (1 - s/wa) and goa; M1 gives gm1 (its source
# transconductance) and go1. Units are SI throughout.

namespace eval paper {

    # ------------------------------------------------------------------
    # Stability conditions
    # ------------------------------------------------------------------

    # Equation (2): least cpa of the amplifier alone in unity gain
    proc least_cpa {gma wa} {
        return [expr {$gma / $wa}]
    }

    # Equation (5): characteristic polynomial a s^2 + b s + c, no C_A
    proc polynomial5 {cp cpa gm1 go1 gma goa wa} {
        set a [expr {$cp * $cpa}]
        set b [expr {($goa + $gm1) * $cp - $gm1 * $gma / $wa + $go1 * ($cpa - $gma / $wa)}]
        set c [expr {$gm1 * $gma}]
        return [list $a $b $c]
    }

    # Equation (6): least cp for a positive b of (5)
    proc least_cp {gm1 gma goa wa} {
        return [expr {$gma * $gm1 / ($wa * ($goa + $gm1))}]
    }

    # Equation (7): characteristic polynomial with C_A from SRC to IN
    proc polynomial7 {cp cpa ca gm1 go1 gma goa wa} {
        set a [expr {$cp * $cpa + $ca * ($cp + $cpa - $gma / $wa)}]
        set b [expr {$cp * ($goa + $gm1) + $go1 * ($cpa - $gma / $wa) + $gma * ($ca - $gm1 / $wa)}]
        set c [expr {$gm1 * $gma}]
        return [list $a $b $c]
    }

    # Equation (8): least C_A for a positive b of (7)
    proc least_ca {cp gm1 gma goa wa} {
        return [expr {$gm1 * (1.0 / $wa - $cp / $gma) - $cp * $goa / $gma}]
    }

    # The same polynomial without the paper's small terms dropped: b gains
    # cp go1 + ca goa and c gains go1 (goa + gma).
    proc polynomial_full {cp cpa ca gm1 go1 gma goa wa} {
        lassign [polynomial7 $cp $cpa $ca $gm1 $go1 $gma $goa $wa] a b c
        set b [expr {$b + $cp * $go1 + $ca * $goa}]
        set c [expr {$c + $go1 * ($goa + $gma)}]
        return [list $a $b $c]
    }

    # ------------------------------------------------------------------
    # Low-current response
    # ------------------------------------------------------------------

    # Equation (11): time constant and epsilon. nut is n U_T, which for a
    # source-driven M1 is Ic / gm1.
    proc tau1 {cp nut av ic} {
        return [expr {$cp * $nut / ($av * $ic)}]
    }

    proc epsilon {ic goa nut} {
        return [expr {$ic / ($goa * $nut)}]
    }

    # Equation (28): M2 at gain ai adds its current to the amplifier's load
    proc epsilon_loaded {epsilon ai} {
        return [expr {(1.0 + $ai) * $epsilon}]
    }

    # Equation (12): delay from r Ic to R Ic after a step from r Ic to Ic
    proc delay {tau1 epsilon r R} {
        if {!($r > 0 && $r < $R && $R < 1)} {
            error "paper::delay: need 0 < r < R < 1, have r = $r and R = $R"
        }
        return [expr {$tau1 * log(($R / $r) * pow((1.0 - $r) / (1.0 - $R), 1.0 + $epsilon))}]
    }

    # ------------------------------------------------------------------
    # Small-signal poles
    # ------------------------------------------------------------------

    # Roots of a s^2 + b s + c as {real imaginary real imaginary}
    proc roots {a b c} {
        if {$a == 0} {
            error "paper::roots: a is zero"
        }
        set discriminant [expr {$b * $b - 4.0 * $a * $c}]
        if {$discriminant >= 0} {
            set root [expr {sqrt($discriminant)}]
            return [list [expr {(-$b - $root) / (2.0 * $a)}] 0.0 [expr {(-$b + $root) / (2.0 * $a)}] 0.0]
        }
        set imaginary [expr {sqrt(-$discriminant) / (2.0 * $a)}]
        set real [expr {-$b / (2.0 * $a)}]
        return [list $real [expr {-$imaginary}] $real $imaginary]
    }

    # Equation (13): the coefficients 1/tau3 and 1/(tau1 taua), delay of
    # the amplifier neglected
    proc polynomial13 {cp cpa gm1 go1 gma goa} {
        set inverse_tau3 [expr {($goa + $gm1) / $cpa + $go1 / $cp}]
        set inverse_tau1 [expr {$gm1 * ($gma / $goa) / $cp}]
        set inverse_taua [expr {$goa / $cpa}]
        return [list 1.0 $inverse_tau3 [expr {$inverse_tau1 * $inverse_taua}]]
    }

    # Equation (14): its poles
    proc poles14 {cp cpa gm1 go1 gma goa} {
        return [roots {*}[polynomial13 $cp $cpa $gm1 $go1 $gma $goa]]
    }

    # Equation (15): poles with C_A, tau3' = a/b and taua'^2 = a/c of (7)
    proc poles15 {cp cpa ca gm1 go1 gma goa wa} {
        return [roots {*}[polynomial7 $cp $cpa $ca $gm1 $go1 $gma $goa $wa]]
    }

    # Natural frequency and damping of a s^2 + b s + c
    proc damping {a b c} {
        return [list [expr {sqrt($c / $a)}] [expr {$b / (2.0 * sqrt($a * $c))}]]
    }
}
