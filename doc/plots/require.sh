#!/usr/bin/env bash
# Tools of the plot targets: install what is missing where we can, else say what is needed
#   require.sh python PYTHON MODULE PACKAGE
#   require.sh command COMMAND DEBIAN_PACKAGE
set -euo pipefail

kind=$1
case $kind in
  python)
    python=$2 module=$3 package=$4
    "$python" -c "import $module" 2>/dev/null && exit 0
    echo "$python has no $module: installing $package from PyPI"
    "$python" -m pip install --quiet "$package" || true
    "$python" -c "import $module" 2>/dev/null && exit 0
    echo "this target needs the Python package $package for $python ($python -m pip install $package)" >&2
    exit 1
    ;;
  command)
    command=$2 package=$3
    command -v "$command" >/dev/null && exit 0
    if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
      echo "no $command: installing the Debian package $package"
      apt-get update -q >/dev/null && apt-get install -y -q "$package" >/dev/null || true
    fi
    command -v "$command" >/dev/null && exit 0
    echo "this target needs $command, from the Debian package $package (apt-get install $package)" >&2
    exit 1
    ;;
  *)
    echo "require.sh: unknown kind $kind" >&2
    exit 2
    ;;
esac
