#!/bin/sh
# Stand-in gnuplot that writes empty plots

# Create every output of the script with nothing in it
sed -n "s/^set output '\(.*\)'\$/\1/p" "$1" | while IFS= read -r image; do
    : > "$image"
done
