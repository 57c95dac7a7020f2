#!/bin/sh
# ==============================================================================
#  make_reference.sh  writes the trim unit's reference copy
# ==============================================================================
set -e
cd "$(dirname "$0")/../../.."
commit=788b53f
{
  cat <<HEADER
// ==============================================================================
//  ctrl_trim_reference.sv  previous single-cycle trim unit, test reference
// ==============================================================================
// Copy of rtl/ctrl_trim.sv at commit $commit, written by
// tests/cases/trim/make_reference.sh with the module renamed to
// ctrl_trim_reference. It is kept only as the reference of the trim
// equivalence test and is never synthesised.
HEADER
  git show "$commit:rtl/ctrl_trim.sv" | sed '1,3d; s/^module ctrl_trim #(/module ctrl_trim_reference #(/'
} > tests/cases/trim/ctrl_trim_reference.sv
