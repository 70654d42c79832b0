/* Operator precedence cases, read by Yosys and by the function parser */
library ("functions") {
    cell ("not_xor_and_or") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("D") { direction : input; }
        pin ("Y") { direction : output; function : "!A ^ B & C | D"; }
    }
    cell ("or_xor_and") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("D") { direction : input; }
        pin ("Y") { direction : output; function : "A | B ^ C & D"; }
    }
    cell ("and_xor_not") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("Y") { direction : output; function : "A & B ^ !C"; }
    }
    cell ("xor_xor_and") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("D") { direction : input; }
        pin ("Y") { direction : output; function : "A ^ B ^ C & D"; }
    }
    cell ("xor_and") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("Y") { direction : output; function : "A ^ B & C"; }
    }
    cell ("plus_xor_star") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("D") { direction : input; }
        pin ("Y") { direction : output; function : "A + B ^ C * D"; }
    }
    cell ("juxtaposed_xor") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("Y") { direction : output; function : "A B ^ C"; }
    }
    cell ("xor_juxtaposed_not") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("D") { direction : input; }
        pin ("Y") { direction : output; function : "A ^ B !C | D"; }
    }
    cell ("postfix_xor_and") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("Y") { direction : output; function : "A' ^ B & C'"; }
    }
    cell ("postfix_group_or") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("C") { direction : input; }
        pin ("D") { direction : input; }
        pin ("Y") { direction : output; function : "(A ^ B)' C | !D ^ A"; }
    }
}
