# clean_tree -- sourced by benches/record.sh, benches/fresh_venv.sh and layout/lvs_kit.sh: a record must be remade
# from its commit, so require_clean_tree NAME refuses a tree whose sources differ from HEAD.
require_clean_tree() {
    local dirty
    dirty=$(git status --porcelain -- ip benches rtl sintap signoff layout model flow mk Makefile tests)
    if [ -n "$dirty" ]; then
        echo "$1: the tree differs from commit $(git rev-parse --short HEAD); commit first:" >&2
        echo "$dirty" >&2
        exit 1
    fi
}
