# Magic starts with the kit's technology and stops
quit -noprompt
